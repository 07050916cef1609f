import dataclasses
import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from scipy.optimize import brentq, minimize_scalar

from pistil import benches, block, frequency, link, params, proof
from pistil.proof import ProofError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "proof"
BLOCK = ROOT / "params" / "oscillator_core.toml"
PRIMITIVES = ROOT / "params" / "primitives.toml"
LINKS = ROOT / "params" / "links.toml"
COMMAND = [str(BLOCK), str(PRIMITIVES), str(LINKS)]
DESIGN = block.load(BLOCK, params.load(PRIMITIVES))
NOMINAL = link.load(LINKS)[DESIGN.link]

STANDIN = CASES / "standin.spice"
HEADER = CASES / "header.spice"
FIGURES = ["freq_calibration_mhz", "freq_mhz", "c1_effective_pf", "c2_inverted_pf", "c2_error_pct"]

TWO_PI = 2 * math.pi
REFERENCE_C2 = 10e-12
PLANTED = [5e-12, 15e-12]
PLANTED_IDS = ["5p", "15p"]
MAX_STEP = benches.spice_number(proof.TRANSIENT["max_step"])


def standin_capacitance():
    line = re.search(r"^ctank tank_p tank_n (\S+)$", STANDIN.read_text(), re.MULTILINE)
    return benches.spice_number(line.group(1))


# The stand-in's capacitor sits across the primary, beside the link's own C1.
C1 = NOMINAL.c1 + standin_capacitance()


# EXPECTED VALUES
def lowest_resonance(c1, c2):
    """Lowest resonance of the Table I link in Hz."""
    return link.resonances(dataclasses.replace(NOMINAL, c1=c1, c2=c2))[0] / TWO_PI


def zero_phase(c1, c2):
    """Frequency in Hz next to the lowest resonance where the link's admittance is real."""
    state = dataclasses.replace(NOMINAL, c1=c1, c2=c2)
    peak = link.resonances(state)[0]

    def susceptance(omega):
        return float(numpy.imag(1 / link.z_link(omega, state)))

    return brentq(susceptance, 0.99 * peak, 1.01 * peak, xtol=1e-6) / TWO_PI


def trapezoidal(hz, step):
    """Where the trapezoidal rule at a fixed step puts an oscillation, (2/h) atan(omega h / 2)."""
    return math.atan(math.pi * hz * step) / (math.pi * step)


# TOLERANCES
# The 1 ns step reads every frequency 540 to 590 ppm low, and the expected
# frequencies take that from the trapezoidal rule. What is left is the cell
# running at zero phase, 16 to 55 ppm below the peak of |Z_link|. Doubling the
# stand-in's 200 fF moves a frequency by -3900 to -5100 ppm and halving it by
# +1900 to +2600 ppm. C1 and C2 exchanged in the deck move it by +1900 to
# +4200 ppm.
FREQUENCY_TOLERANCE = 100e-6

# The expected C1 takes the step's low reading (0.024 pF at 1 ns) from the
# trapezoidal rule. A factor of 2 in the stand-in's capacitance moves C1 by
# +0.2 or -0.1 pF.
C1_TOLERANCE = 0.02e-12

# Eq. 8 reads a zero-phase oscillation at 5 pF as 0.54 % high and at 15 pF as
# 0.09 % low, and the 1 ns step moves that by -0.19 points. C1 and C2 exchanged in
# the inversion give 5.33 pF and the other root of eq. 8 gives 20 pF. A factor
# of 2 in the stand-in is taken up by the calibration.
C2_TOLERANCE = 0.01


# RUNS
def quartered(transient):
    return dict(transient, **{key: repr(benches.spice_number(transient[key]) / 4) for key in ("step", "max_step")})


FINE = quartered(proof.TRANSIENT)


@pytest.fixture(scope="module")
def proved(tmp_path_factory):
    """proof.prove on the stand-in, once per planted C2 and transient: the result and its run folder."""
    done = {}

    def run(planted_c2, transient=proof.TRANSIENT):
        key = (planted_c2, transient["step"], transient["max_step"])
        if key not in done:
            folder = tmp_path_factory.mktemp("proof")
            done[key] = proof.prove(STANDIN, HEADER, folder, planted_c2, DESIGN, NOMINAL, transient), folder
        return done[key]

    return run


# STAND-IN
@pytest.mark.parametrize("planted_c2", PLANTED, ids=PLANTED_IDS)
def test_standin_settles_before_the_window(proved, planted_c2):
    result, folder = proved(planted_c2)
    for run, hz in zip(proof.runs(planted_c2), (result.calibration_hz, result.planted_hz)):
        wave = frequency.read_run(folder / run["raw"])
        start = wave.time[-1] - proof.TRANSIENT["cycles"] / hz
        middle = (start + wave.time[-1]) / 2
        first = numpy.abs(wave.vdiff[(wave.time >= start) & (wave.time < middle)]).max()
        second = numpy.abs(wave.vdiff[wave.time >= middle]).max()
        print(f"{run['name']}: window peaks {first:.4f} V and {second:.4f} V")
        assert 1.0 < second < 2.0
        assert second == pytest.approx(first, rel=0.01, abs=0)


# KNOWN ANSWERS
@pytest.mark.parametrize("planted_c2", PLANTED, ids=PLANTED_IDS)
def test_frequencies_known_answer(proved, planted_c2):
    result, _ = proved(planted_c2)
    for measured, c2 in ((result.calibration_hz, REFERENCE_C2), (result.planted_hz, planted_c2)):
        resonance = lowest_resonance(C1, c2)
        expected = trapezoidal(resonance, MAX_STEP)
        print(f"C2 = {c2 * 1e12:g} pF: {measured / 1e6:.6f} MHz, resonance {resonance / 1e6:.6f} MHz "
              f"({1e6 * (measured / resonance - 1):+.1f} ppm), after the step {expected / 1e6:.6f} MHz "
              f"({1e6 * (measured / expected - 1):+.1f} ppm)")
        assert measured == pytest.approx(expected, rel=FREQUENCY_TOLERANCE, abs=0)


@pytest.mark.parametrize("planted_c2", PLANTED, ids=PLANTED_IDS)
def test_calibrated_c1_known_answer(proved, planted_c2):
    result, _ = proved(planted_c2)
    stepped = trapezoidal(zero_phase(C1, REFERENCE_C2), MAX_STEP)
    expected = float(link.invert_c1(TWO_PI * stepped, dataclasses.replace(NOMINAL, c2=REFERENCE_C2))[()])
    print(f"C1 {result.c1 * 1e12:.5f} pF, expected {expected * 1e12:.5f} pF after the step, {C1 * 1e12:.5f} pF drawn")
    assert result.c1 == pytest.approx(expected, rel=0, abs=C1_TOLERANCE)


@pytest.mark.parametrize("planted_c2", PLANTED, ids=PLANTED_IDS)
def test_inverted_c2_known_answer(proved, planted_c2):
    result, _ = proved(planted_c2)
    print(f"C2 {result.inverted_c2 * 1e12:.5f} pF for {planted_c2 * 1e12:g} pF ({result.error_pct:+.4f} %)")
    assert result.inverted_c2 == pytest.approx(planted_c2, rel=C2_TOLERANCE, abs=0)
    assert result.error_pct == pytest.approx(100 * (result.inverted_c2 / planted_c2 - 1), rel=1e-12, abs=0)


# TIME STEP
def test_quarter_step_follows_the_trapezoidal_rule(proved):
    coarse, _ = proved(PLANTED[0])
    fine, _ = proved(PLANTED[0], FINE)
    fine_step = benches.spice_number(FINE["max_step"])
    for name in ("calibration_hz", "planted_hz"):
        hz = getattr(fine, name)
        moved = hz / getattr(coarse, name) - 1
        predicted = trapezoidal(hz, fine_step) / trapezoidal(hz, MAX_STEP) - 1
        print(f"{name}: {1e6 * moved:+.1f} ppm at a quarter of the step, {1e6 * predicted:+.1f} ppm predicted")
        assert moved == pytest.approx(predicted, rel=0, abs=10e-6)


def test_quarter_step_leaves_inverted_c2(proved):
    coarse, _ = proved(PLANTED[0])
    fine, _ = proved(PLANTED[0], FINE)
    print(f"calibration {1e6 * (fine.calibration_hz / coarse.calibration_hz - 1):+.1f} ppm, "
          f"planted {1e6 * (fine.planted_hz / coarse.planted_hz - 1):+.1f} ppm, "
          f"C1 {1e12 * (fine.c1 - coarse.c1):+.5f} pF, "
          f"c2_error_pct {coarse.error_pct:+.4f} to {fine.error_pct:+.4f}")
    assert abs(fine.error_pct - coarse.error_pct) < 0.2


# COMMAND
@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """The command's environment for the stand-in at 5 pF."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(STANDIN))
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_C2", "5p")
    return monkeypatch


def refused(capfd, message=None):
    assert proof.main(COMMAND) != 0
    printed = capfd.readouterr()
    assert printed.out == ""
    lines = printed.err.splitlines()
    assert len(lines) == 1, printed.err
    assert lines[0].startswith("error: ")
    if message:
        assert message in lines[0]


def test_command_prints_figures(signoff, capfd):
    assert proof.main(COMMAND) == 0
    printed = capfd.readouterr()
    assert printed.err == ""
    pairs = [line.split(" = ") for line in printed.out.splitlines()]
    assert [name for name, _ in pairs] == FIGURES
    figures = {name: float(value) for name, value in pairs}

    expected = trapezoidal(lowest_resonance(C1, PLANTED[0]), MAX_STEP)
    assert 1e6 * figures["freq_mhz"] == pytest.approx(expected, rel=FREQUENCY_TOLERANCE, abs=0)
    assert figures["c2_inverted_pf"] == pytest.approx(5, rel=C2_TOLERANCE, abs=0)
    assert figures["c2_error_pct"] == pytest.approx(100 * (figures["c2_inverted_pf"] / 5 - 1), rel=0, abs=1e-4)


def undecodable(folder):
    path = folder / "undecodable.spice"
    path.write_bytes(bytes(range(256)))
    return path


NETLISTS = {
    "own_tank": (lambda folder: CASES / "own_tank.spice", "no positive C1 makes the link resonate at 18."),
    "truncated": (lambda folder: CASES / "truncated.spice", "subcircuit oscillator_core has no .ends"),
    "undecodable": (undecodable, "cannot read"),
    "missing": (lambda folder: folder / "absent.spice", "cannot read"),
}


@pytest.mark.parametrize("case", list(NETLISTS))
def test_command_refuses_netlist(signoff, tmp_path, capfd, case):
    netlist, message = NETLISTS[case]
    signoff.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))
    refused(capfd, message)


def test_command_refuses_decaying_run(signoff, capfd):
    signoff.setenv("SIGNOFF_NETLIST", str(CASES / "weak.spice"))
    refused(capfd, "so the oscillation is dying out")


def test_command_accepts_net_named_error(signoff, capfd):
    signoff.setenv("SIGNOFF_NETLIST", str(CASES / "error_net.spice"))
    assert proof.main(COMMAND) == 0
    assert capfd.readouterr().err == ""


@pytest.mark.parametrize("value, message", [
    (None, "SIGNOFF_C2 is not set"),
    ("5q", "not a SPICE number: '5q'"),
    ("-5p", "the planted C2 must be positive"),
], ids=["unset", "garbled", "negative"])
def test_command_refuses_planted_c2(signoff, capfd, value, message):
    if value is None:
        signoff.delenv("SIGNOFF_C2")
    else:
        signoff.setenv("SIGNOFF_C2", value)
    refused(capfd, message)


# INVERSION
@pytest.mark.parametrize("planted_c2", PLANTED, ids=PLANTED_IDS)
def test_chain_round_trip(planted_c2):
    # Eq. 3, 7 and 8 are three different extrema of |Z_link|, so the trip
    # through the resonances is not exact. It returns C1 0.009 % low and 5 pF
    # 0.52 % high.
    calibration_hz = lowest_resonance(C1, REFERENCE_C2)
    planted_hz = lowest_resonance(C1, planted_c2)
    result = proof.chain(planted_c2, calibration_hz, planted_hz, NOMINAL)
    print(f"C1 {result.c1 * 1e12:.5f} pF, C2 {result.inverted_c2 * 1e12:.5f} pF ({result.error_pct:+.4f} %)")

    assert (result.planted_c2, result.calibration_hz, result.planted_hz) == (planted_c2, calibration_hz, planted_hz)
    assert result.c1 == pytest.approx(C1, rel=2e-4, abs=0)
    assert result.inverted_c2 == pytest.approx(planted_c2, rel=C2_TOLERANCE, abs=0)


@pytest.mark.parametrize("c1", [17.3e-12, 18.9e-12, 21.5e-12])
@pytest.mark.parametrize("reference_c2", [REFERENCE_C2, 15e-12])
def test_calibrate_reads_zero_phase(c1, reference_c2):
    # Only C1's own susceptance depends on C1, so eq. 7 is the zero-phase condition.
    assert proof.calibrate(zero_phase(c1, reference_c2), NOMINAL, reference_c2) == pytest.approx(c1, rel=1e-9, abs=0)


@pytest.mark.parametrize("c2", [5e-12, 10e-12, 15e-12], ids=["5p", "10p", "15p"])
def test_invert_maximises_impedance_in_c2(c2):
    omega = TWO_PI * lowest_resonance(C1, c2)
    found = proof.invert(omega / TWO_PI, NOMINAL, C1)

    def negative_magnitude(picofarads):
        state = dataclasses.replace(NOMINAL, c1=C1, c2=picofarads * 1e-12)
        return -float(numpy.abs(link.z_link(omega, state)))

    search = minimize_scalar(negative_magnitude, bounds=(0.8e12 * found, 1.2e12 * found), method="bounded",
                             options={"xatol": 1e-9})
    assert search.success
    assert found == pytest.approx(search.x * 1e-12, rel=1e-6, abs=0)
    assert found == pytest.approx(c2, rel=C2_TOLERANCE, abs=0)


def test_chain_refuses_calibration_without_c1():
    with pytest.raises(link.LinkError, match="no positive C1"):
        proof.chain(PLANTED[0], 18.8e6, lowest_resonance(C1, PLANTED[0]), NOMINAL)


# NETLIST CHECK
def test_check_netlist_takes_standin():
    proof.check_netlist(STANDIN)


def test_check_netlist_refuses_five_ports(tmp_path):
    path = tmp_path / "five_ports.spice"
    path.write_text(STANDIN.read_text().replace("avdd avss\n", "avss\n", 1))
    with pytest.raises(ProofError, match="has 5 ports, expected 6"):
        proof.check_netlist(path)


def test_check_netlist_refuses_two_definitions(tmp_path):
    path = tmp_path / "two_definitions.spice"
    path.write_text(STANDIN.read_text() * 2)
    with pytest.raises(ProofError, match="expected one subcircuit oscillator_core, found 2"):
        proof.check_netlist(path)


def test_check_netlist_refuses_other_cell(tmp_path):
    path = tmp_path / "other_cell.spice"
    path.write_text(STANDIN.read_text().replace("oscillator_core", "readout_ota"))
    with pytest.raises(ProofError, match="expected one subcircuit oscillator_core, found 0"):
        proof.check_netlist(path)


# SWAPPED INVERSION FAULT
SWAPPED = ROOT / "tests" / "faults" / "swapped_inversion.patch"
PHASE_DIP = link.load(LINKS)["phase_dip"]


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    """pistil.link with the swapped_inversion patch, applied to a copy and loaded under a name of its own."""
    root = tmp_path_factory.mktemp("swapped")
    (root / "pistil").mkdir()
    shutil.copy(ROOT / "pistil" / "link.py", root / "pistil" / "link.py")
    result = subprocess.run(["patch", "-p1", "-i", str(SWAPPED)], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("swapped_link", root / "pistil" / "link.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_swapped_patch_says_what_it_is():
    assert SWAPPED.read_text().startswith("Deliberate test bug")


def test_swapped_inversion_is_gross_on_the_phase_dip_link(swapped):
    # The backing of design review R6: on the phase-dip link the swap is many
    # times the limit, where on Table I it is a few percent.
    omega = link.resonances(PHASE_DIP)[0]
    assert float(link.invert_c2(omega, PHASE_DIP)) == pytest.approx(PHASE_DIP.c2, rel=1e-5, abs=0)
    assert float(swapped.invert_c2(omega, PHASE_DIP)) / PHASE_DIP.c2 - 1 > 1.0


@pytest.mark.parametrize("planted_c2", PLANTED, ids=PLANTED_IDS)
def test_swapped_inversion_in_the_chain(swapped, planted_c2):
    # The calibration keeps the intact invert_c1, as in the fault's copy.
    c1 = proof.calibrate(lowest_resonance(C1, REFERENCE_C2), NOMINAL)
    omega = TWO_PI * lowest_resonance(C1, planted_c2)
    intact = float(link.invert_c2(omega, dataclasses.replace(NOMINAL, c1=c1)))
    wrong = float(swapped.invert_c2(omega, dataclasses.replace(NOMINAL, c1=c1)))
    print(f"{planted_c2 * 1e12:g} pF: intact {100 * (intact / planted_c2 - 1):+.3f} %, "
          f"swapped {100 * (wrong / planted_c2 - 1):+.3f} %")
    if planted_c2 == PLANTED[0]:
        assert 100 * (wrong / planted_c2 - 1) > 2 + 1
    assert abs(100 * (intact / planted_c2 - 1)) < 2
