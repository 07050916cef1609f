import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from pistil import benches, frequency, link, params, schematic, spice
from pistil.netlist import NetlistError, logical_lines, one, subcircuits

CELL = "oscillator_core"
PORTS = 6    # tank_p tank_n ibias vcm_ref avdd avss

# The calibration run's C2. It lies between the two planted values of the
# specification, so the effective C1 is found in the middle of the band.
CALIBRATION_C2 = 10e-12

# The oscillation bench's transient at half its step. At 2 ns the trapezoidal
# rule reads the tank about 0.23 percent slow, and the part of that which the
# calibration does not take out moves the inverted 5 pF by some 0.75 points; at
# 1 ns it is about 0.15 points (doc/proof.rst).
TRANSIENT = dict(benches.TRANSIENT, step="0.5n", max_step="1n")

DECK = "proof.sp"
TIMEOUT = 1200


class ProofError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    planted_c2: float
    calibration_hz: float
    planted_hz: float
    c1: float           # effective C1 from the calibration run
    inverted_c2: float

    @property
    def error_pct(self):
        return 100 * (self.inverted_c2 / self.planted_c2 - 1)


# INVERSION
def calibrate(calibration_hz, nominal, reference_c2=CALIBRATION_C2):
    """C1 that makes the calibration run's frequency a resonance of the link at the reference C2 (eq. 7)."""
    reference = dataclasses.replace(nominal, c2=reference_c2)
    return float(link.invert_c1(2 * math.pi * calibration_hz, reference)[()])


def invert(planted_hz, nominal, c1):
    """C2 that makes the planted run's frequency a resonance of the link at the effective C1 (eq. 8)."""
    return float(link.invert_c2(2 * math.pi * planted_hz, dataclasses.replace(nominal, c1=c1))[()])


def chain(planted_c2, calibration_hz, planted_hz, nominal):
    c1 = calibrate(calibration_hz, nominal)
    return Result(planted_c2, calibration_hz, planted_hz, c1, invert(planted_hz, nominal, c1))


# DECK AND RUNS
def runs(planted_c2):
    return [{"name": "calibration", "c2": link.spice_number(CALIBRATION_C2), "raw": "proof_calibration.raw"},
            {"name": "planted", "c2": link.spice_number(planted_c2), "raw": "proof_planted.raw"}]


def check_netlist(path, cell=CELL, ports=PORTS):
    """Refuse a netlist that does not hold the cell as one subcircuit with its ports."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"cannot read {path}: {error}") from None
    try:
        circuit = one(subcircuits(logical_lines(text)), cell)
    except NetlistError as error:
        raise ProofError(f"{path}: {error}") from None
    if len(circuit.ports) != ports:
        raise ProofError(f"{path}: subcircuit {cell} has {len(circuit.ports)} ports, expected {ports}")


def deck(header, netlist, nominal, design, planted_c2, transient=TRANSIENT):
    template = schematic.environment(benches.BENCHES / "oscillator_core").get_template("proof.sp.j2")
    return template.render(
        header=header, netlist=netlist, cell=CELL, link=link.netlist(nominal, c1="{c1}", c2="{c2}"), c1=nominal.c1,
        ibias=design.ibias, vcm_ref=design.vcm_ref, runs=runs(planted_c2), **benches.KICK,
        **{key: transient[key] for key in ("step", "stop", "max_step")})


def measure(folder, name, cycles=benches.TRANSIENT["cycles"]):
    """Frequency of one run over the oscillation bench's window, from its raw file."""
    try:
        return frequency.run_frequency(frequency.read_run(Path(folder) / name), cycles)
    except frequency.FrequencyError as error:
        raise ProofError(str(error)) from None


def prove(netlist, header, folder, planted_c2, design, nominal, transient=TRANSIENT):
    """Run the calibration and the planted transients of the cell in folder and invert their frequencies."""
    folder = Path(folder)
    check_netlist(netlist)
    if not Path(header).is_file():
        raise ProofError(f"no header at {header}")
    planned = runs(planted_c2)
    for run in planned:
        (folder / run["raw"]).unlink(missing_ok=True)
    text = deck(Path(header).resolve(), Path(netlist).resolve(), nominal, design, planted_c2, transient)
    try:
        output = spice.batch(folder, DECK, text, TIMEOUT)
    except spice.SpiceError as error:
        raise ProofError(str(error)) from None
    word = spice.alarm(output)
    if word:
        raise ProofError(f"ngspice reported {word}, see {folder / 'ngspice.log'}")
    calibration_hz, planted_hz = (measure(folder, run["raw"], transient["cycles"]) for run in planned)
    return chain(planted_c2, calibration_hz, planted_hz, nominal)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.proof",
                                     description="Invert the extracted cell's oscillation frequency to the planted C2.")
    benches.design_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        _, design, links = benches.load_design(arguments)
        planted_c2 = benches.spice_number(benches.environment_value("SIGNOFF_C2"))
        if not planted_c2 > 0:
            raise ProofError(f"the planted C2 must be positive, not {planted_c2!r}")
        result = prove(benches.environment_value("SIGNOFF_NETLIST"), benches.environment_value("SIGNOFF_HEADER"),
                       benches.environment_value("SIGNOFF_DIR"), planted_c2, design, links[design.link])
    except (params.ParameterError, link.LinkError, benches.BenchError, ProofError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"freq_calibration_mhz = {result.calibration_hz / 1e6:.9g}")
    print(f"freq_mhz = {result.planted_hz / 1e6:.9g}")
    print(f"c1_effective_pf = {result.c1 * 1e12:.7g}")
    print(f"c2_inverted_pf = {result.inverted_c2 * 1e12:.7g}")
    print(f"c2_error_pct = {result.error_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
