import dataclasses
import math
import re
from pathlib import Path

import numpy
import pytest

from pistil import benches, block, link, params

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "oscillator_core"
LIMITS = ROOT / "signoff" / "oscillator_core.limits.toml"
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(ROOT / "params" / "oscillator_core.toml", PRIMITIVES)
LINKS = link.load(ROOT / "params" / "links.toml")
DECKS = benches.render(DESIGN, LINKS, LIMITS)
ADMITTANCE = DECKS["admittance.sp"]
OSCILLATION = DECKS["oscillation.sp"]
CELL = block.render(DESIGN, PRIMITIVES)

VDD = 3.3
TWO_PI = 2 * math.pi
ADMITTANCE_FIGURES = ["gneg_ratio", "gneg_us", "gtank_us", "cnode_p_ff", "cnode_n_ff"]
OSCILLATION_FIGURES = ["freq_mhz", "vdiff_peak_v", "cm_error_mv", "idd_ua", "tail_min_v", "load_headroom_v"]

# Band link states (c1, c2) of the frequency_band row
BAND = [(17.3e-12, 5e-12), (17.3e-12, 15e-12), (21.5e-12, 5e-12), (21.5e-12, 15e-12)]

# RUNNING
def supplied(deck, cell, library=None):
    """The deck with what signoff supplies placed under its title line."""
    title, body = deck.split("\n", 1)
    header = [f".param vdd={VDD}"]
    if library:
        header.append(f".lib {library} tt")
    return "\n".join([title, *header, cell, body])


def output_of(folder):
    return (folder / "ngspice.out").read_text()


def printed(output, name):
    return re.search(rf"^{re.escape(name)}\s*=", output, re.MULTILINE) is not None


# TANK LOSS
def tank_conductances(states):
    """1/|Z_link| at the tallest resonance of each link state."""
    nominal = LINKS[DESIGN.link]
    conductances = []
    for c1, c2 in states:
        state = dataclasses.replace(nominal, c1=c1, c2=c2)
        conductances.append(1 / numpy.abs(link.z_link(link.resonances(state), state)).max())
    return conductances


def deck_states(deck):
    c1s = re.findall(r"^c1 p n (\S+)$", deck, re.MULTILINE)
    c2s = re.findall(r"^c2 secondary_top 0 (\S+)$", deck, re.MULTILINE)
    assert len(c1s) == len(c2s) == len(BAND)
    return [(float(c1), float(c2)) for c1, c2 in zip(c1s, c2s)]


G_TANK = max(tank_conductances(BAND))

# The deck reads each peak on a 1 kHz grid, which can land 500 Hz off a
# resonance of Q near 100 and read it up to about 5e-5 low.
GRID_TOLERANCE = 1e-4


# ADMITTANCE STAND-IN
CP = 123e-15
CN = 234e-15
CB = 45e-15
LEAK = 1e12    # DC path of each tank node
POINTS = (12e6, 13e6, 14e6)
MIDDLE = 1     # 13 MHz

# The deck drives each pin through 1 F, about 8e7 S against node admittances
# near 1e-7 S, so round-off leaves 0.1 to 0.3 fF in the node capacitances.
CNODE_TOLERANCE_FF = 0.5


@dataclasses.dataclass(frozen=True)
class Branch:
    """A conductance between the tank nodes, alone or in series with an inductor or a capacitor."""

    conductance: float
    inductance: float = 0.0
    capacitance: float = 0.0

    def netlist(self):
        if self.inductance:
            series = f"Lbranch middle tank_n {self.inductance!r}"
        elif self.capacitance:
            series = f"Cbranch middle tank_n {self.capacitance!r}"
        else:
            return f"Gbranch tank_p tank_n tank_p tank_n {self.conductance!r}"
        return f"Gbranch tank_p middle tank_p middle {self.conductance!r}\n{series}"

    def admittance(self, omega):
        impedance = 1 / self.conductance + 0j
        if self.inductance:
            impedance = impedance + 1j * omega * self.inductance
        if self.capacitance:
            impedance = impedance + 1 / (1j * omega * self.capacitance)
        return 1 / impedance


def admittance_cell(branch):
    return f"""\
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Cp tank_p avss {CP!r}
Cn tank_n avss {CN!r}
Cb tank_p tank_n {CB!r}
{branch.netlist()}
Rleak_p tank_p avss {LEAK!r}
Rleak_n tank_n avss {LEAK!r}
Rbias ibias avss 100k
.ends oscillator_core
"""


def expected_admittance(branch):
    """gneg at each point, and cnode_p and cnode_n at 13 MHz, with the pins at +v and -v."""
    omega = TWO_PI * numpy.array(POINTS)
    between = 1j * omega * CB + branch.admittance(omega)
    node_p = 1 / LEAK + 1j * omega * CP + 2 * between
    node_n = 1 / LEAK + 1j * omega * CN + 2 * between
    gneg = -((node_p + node_n) / 4).real
    return gneg, node_p.imag[MIDDLE] / omega[MIDDLE], node_n.imag[MIDDLE] / omega[MIDDLE]


SHUNTS = {
    "negative": Branch(-345e-6),
    "positive": Branch(345e-6),
    "falling": Branch(-400e-6, inductance=10e-6),
    "rising": Branch(-400e-6, capacitance=5e-12),
}


def test_stand_ins_put_the_least_gneg_at_each_end():
    gneg, _, _ = expected_admittance(SHUNTS["falling"])
    assert gneg[0] > gneg[1] > gneg[2]
    gneg, _, _ = expected_admittance(SHUNTS["rising"])
    assert gneg[0] < gneg[1] < gneg[2]


@pytest.mark.parametrize("name", list(SHUNTS))
def test_admittance_known_answer(ngspice, name):
    branch = SHUNTS[name]
    gneg, cnode_p, cnode_n = expected_admittance(branch)
    found = ngspice(supplied(ADMITTANCE, admittance_cell(branch)), ADMITTANCE_FIGURES)
    print(f"{name}: {found}, expected gneg {gneg.min() * 1e6:.6f} uS, gtank {G_TANK * 1e6:.6f} uS")

    assert found["gtank_us"] == pytest.approx(1e6 * G_TANK, rel=GRID_TOLERANCE, abs=0)
    assert found["gneg_us"] == pytest.approx(1e6 * gneg.min(), rel=1e-6, abs=0)
    assert found["gneg_ratio"] == pytest.approx(gneg.min() / G_TANK, rel=GRID_TOLERANCE, abs=0)
    assert (found["gneg_ratio"] > 0) == (branch.conductance < 0)
    assert found["cnode_p_ff"] == pytest.approx(1e15 * cnode_p, rel=0, abs=CNODE_TOLERANCE_FF)
    assert found["cnode_n_ff"] == pytest.approx(1e15 * cnode_n, rel=0, abs=CNODE_TOLERANCE_FF)


def test_admittance_band_order(ngspice):
    # The lossiest state comes last in the limits file and first in the reversed copy.
    reversed_deck = benches.render(DESIGN, LINKS, CASES / "band_reversed.toml")["admittance.sp"]
    assert numpy.argmax(tank_conductances(deck_states(ADMITTANCE))) == len(BAND) - 1
    assert numpy.argmax(tank_conductances(deck_states(reversed_deck))) == 0

    branch = SHUNTS["negative"]
    gneg, _, _ = expected_admittance(branch)
    found = ngspice(supplied(reversed_deck, admittance_cell(branch)), ADMITTANCE_FIGURES)
    assert found["gtank_us"] == pytest.approx(1e6 * G_TANK, rel=GRID_TOLERANCE, abs=0)
    assert found["gneg_ratio"] == pytest.approx(gneg.min() / G_TANK, rel=GRID_TOLERANCE, abs=0)


def test_admittance_without_cell_fails(ngspice, tmp_path):
    with pytest.raises(AssertionError):
        ngspice(supplied(ADMITTANCE, ""), ADMITTANCE_FIGURES)
    assert "unknown subckt" in output_of(tmp_path / "run1")


def test_admittance_with_wrong_ports_fails(ngspice, tmp_path):
    cell = admittance_cell(SHUNTS["negative"]).replace("avdd avss\n", "avss\n", 1)
    with pytest.raises(AssertionError):
        ngspice(supplied(ADMITTANCE, cell), ADMITTANCE_FIGURES)
    assert "Too many parameters for subcircuit" in output_of(tmp_path / "run1")


# PGATE HELD AT AC GROUND
PROBE = 10e6


def test_inner_node_reached_from_top_level(ngspice, kit_library):
    # A fresh top-level node of that name would sit at 0 V and carry nothing.
    deck = f"""\
oscillator_core pgate reached from the top level
.param vdd={VDD}
.lib {kit_library} tt
{CELL}
Vdd avdd 0 {{vdd}}
Ibias avdd ibias dc {DESIGN.ibias!r}
Vref vcm_ref 0 dc {DESIGN.vcm_ref!r}
Xdut tank_p tank_n ibias vcm_ref avdd 0 oscillator_core
Lpath tank_p tank_n 10
Vprobe xdut.pgate probe dc 0
Rprobe probe 0 {PROBE!r}

.control
set numdgt=12
op
let pgate_v = v(xdut.pgate)
let probe_a = i(vprobe)
print pgate_v
print probe_a
.endc
.end
"""
    found = ngspice(deck, ["pgate_v", "probe_a"])
    assert 1.0 < found["pgate_v"] < VDD - 0.5
    assert found["probe_a"] == pytest.approx(found["pgate_v"] / PROBE, rel=1e-6, abs=0)


def test_pgate_held_at_ac_ground(ngspice, kit_library):
    # The schematic is symmetric and the drive purely differential, so pgate
    # carries no signal (the run reads its swing) and holding it moves the
    # figures by round-off alone. 1e-6 still catches any real coupling.
    swing = "let pgate_swing = vm(xdut.pgate)[1] / vm(tank_p)[1]\nprint pgate_swing\n.endc"
    deck = supplied(ADMITTANCE, CELL, kit_library).replace(".endc", swing, 1)
    held = deck.replace("\n.control", "\nChold xdut.pgate avdd 1\n.control", 1)
    assert held.count("Chold") == 1 and deck.count("pgate_swing") == 2

    names = ADMITTANCE_FIGURES + ["pgate_swing"]
    rendered = ngspice(deck, names)
    holding = ngspice(held, names)
    print(f"as rendered: {rendered}")
    print(f"pgate held:  {holding}")

    assert rendered["pgate_swing"] < 1e-9
    for name in ("gneg_ratio", "cnode_p_ff", "cnode_n_ff"):
        assert holding[name] == pytest.approx(rendered[name], rel=1e-6, abs=0), name


# OSCILLATION STAND-IN
FREQUENCY = 13.07e6
AMPLITUDE = 1.234          # differential peak
SPLIT = 0.038              # one tank node swings this much more than the other
COMMON_MODE = DESIGN.vcm_ref + 0.0234
LOAD = 123e-6
TAIL = 0.4321
RIPPLE = 0.0567            # at twice the oscillation frequency
STARTUP_DIP = 0.25         # tail drop over the first 2 us, before the window

# A sampled peak is at most half a step from the true one, so it reads low by
# up to 1 - cos(pi f h) of the swing. With the deck's 2 ns step that is
# 3.4e-3 at 13.07 MHz (4 mV of the differential peak) and 1.35e-2 of the tail
# ripple at twice that. meas keeps 7 significant digits, so every figure also
# carries up to 1e-6 V of rounding, and each crossing time 5 ps, which puts
# the frequency over 100 cycles within about 1.3e-6.
READ = 1e-6
FREQUENCY_TOLERANCE = 1e-5


def max_step(deck):
    line = re.search(r"^tran\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$", deck, re.MULTILINE)
    assert line, "no tran line with a maximum step"
    return benches.spice_number(line.group(1))


def sag(frequency):
    return 1 - math.cos(math.pi * frequency * max_step(OSCILLATION))


def oscillation_cell(swing_p, swing_n, offset=0.0, tail="tail"):
    return f"""\
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Vtank_p tank_p avss sin({COMMON_MODE + offset!r} {swing_p!r} {FREQUENCY!r})
Vtank_n tank_n avss sin({COMMON_MODE - offset!r} {-swing_n!r} {FREQUENCY!r})
Iload avdd avss dc {LOAD!r}
Vripple ripple avss sin({TAIL!r} {RIPPLE!r} {2 * FREQUENCY!r})
Vstartup {tail} ripple pwl(0 {-STARTUP_DIP!r} 2u {-STARTUP_DIP!r} 2.1u 0)
Rbias ibias avss 100k
.ends oscillator_core
"""


SWINGS = {"tank_p": (AMPLITUDE / 2 + SPLIT, AMPLITUDE / 2 - SPLIT),
          "tank_n": (AMPLITUDE / 2 - SPLIT, AMPLITUDE / 2 + SPLIT)}


@pytest.mark.parametrize("higher", list(SWINGS))
def test_oscillation_known_answer(ngspice, higher):
    swing_p, swing_n = SWINGS[higher]
    found = ngspice(supplied(OSCILLATION, oscillation_cell(swing_p, swing_n)), OSCILLATION_FIGURES)
    print(f"{higher} higher: {found}")

    assert found["freq_mhz"] == pytest.approx(FREQUENCY / 1e6, rel=FREQUENCY_TOLERANCE, abs=0)
    assert AMPLITUDE * (1 - sag(FREQUENCY)) - READ <= found["vdiff_peak_v"] <= AMPLITUDE + READ
    assert found["cm_error_mv"] == pytest.approx(1e3 * (COMMON_MODE - DESIGN.vcm_ref), rel=0, abs=0.01)
    assert found["cm_error_mv"] > 0
    assert found["idd_ua"] == pytest.approx(1e6 * (LOAD + DESIGN.ibias), rel=1e-5, abs=0)

    lowest = TAIL - RIPPLE
    assert lowest - READ <= found["tail_min_v"] <= lowest + RIPPLE * sag(2 * FREQUENCY) + READ

    top = max(swing_p, swing_n)
    headroom = VDD - COMMON_MODE - top
    assert headroom - READ <= found["load_headroom_v"] <= headroom + top * sag(FREQUENCY) + READ


def test_oscillation_without_tail_node(ngspice, tmp_path):
    cell = oscillation_cell(*SWINGS["tank_p"], tail="bias_tail")
    with pytest.raises(AssertionError):
        ngspice(supplied(OSCILLATION, cell), OSCILLATION_FIGURES)
    output = output_of(tmp_path / "run1")
    assert not printed(output, "tail_min_v")
    assert all(printed(output, name) for name in OSCILLATION_FIGURES if name != "tail_min_v")


def test_latched_cell_prints_no_figures(ngspice, tmp_path):
    cell = oscillation_cell(0.0, 0.0, offset=0.3)
    with pytest.raises(AssertionError):
        ngspice(supplied(OSCILLATION, cell), OSCILLATION_FIGURES)
    output = output_of(tmp_path / "run1")
    assert not any(printed(output, name) for name in OSCILLATION_FIGURES)


def test_fixture_reads_oscillation_figures(ngspice):
    # cm_error_mv holds one of the words that the fixture searches for.
    found = ngspice(supplied(OSCILLATION, oscillation_cell(*SWINGS["tank_p"])), ["cm_error_mv"])
    assert found["cm_error_mv"] == pytest.approx(1e3 * (COMMON_MODE - DESIGN.vcm_ref), rel=0, abs=0.01)


def test_oscillation_that_stops_prints_no_figures(ngspice, tmp_path):
    # The cell latches two thirds of the way through the run. Without the
    # end-of-run check the window would sit on the cycles before it and report
    # the full amplitude.
    half = AMPLITUDE / 2
    latch = benches.TRANSIENT["stop_seconds"] * 2 / 3
    cell = f"""\
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Btank_p tank_p avss v = {COMMON_MODE!r} + (time < {latch!r} ? {half!r} * sin({TWO_PI * FREQUENCY!r} * time) : 0.15)
Btank_n tank_n avss v = {COMMON_MODE!r} - (time < {latch!r} ? {half!r} * sin({TWO_PI * FREQUENCY!r} * time) : 0.15)
Iload avdd avss dc {LOAD!r}
Vtail tail avss dc {TAIL!r}
Rbias ibias avss 100k
.ends oscillator_core
"""
    with pytest.raises(AssertionError):
        ngspice(supplied(OSCILLATION, cell), OSCILLATION_FIGURES)
    output = output_of(tmp_path / "run1")
    assert "oscillation stopped before the end of the run" in output
    assert not any(printed(output, name) for name in OSCILLATION_FIGURES)
