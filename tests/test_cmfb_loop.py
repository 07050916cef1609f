import math
import re
from pathlib import Path

import numpy
import pytest

from pistil import block, cmfb_loop, link, params
from pistil.cmfb_loop import LoopError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "cmfb_loop"
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(ROOT / "params" / "oscillator_core.toml", PRIMITIVES)
LINKS = link.load(ROOT / "params" / "links.toml")
CELL = block.render(DESIGN, PRIMITIVES)

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS = ["tank_p", "tank_n", "ibias", "vcm_ref", "avdd", "avss"]
HEADER = ".subckt oscillator_core " + " ".join(PORTS)
BENCH_GRID = numpy.logspace(0, 9, 901)    # 1 Hz to 1 GHz, 100 points a decade as in the bench


def edited(text, old, new):
    assert text.count(old) == 1, f"{old!r} appears {text.count(old)} times"
    return text.replace(old, new)


def splice_cell(text, count=2):
    return cmfb_loop.splice(text, "oscillator_core", "vcm_ref", "pgate", count, {NFET})


# SPLICE ON THE SCHEMATIC
def test_expected_path():
    assert cmfb_loop.expected(DESIGN) == ("vcm_ref", "pgate", 2, {NFET})


def test_splice_moves_both_a1_fingers():
    spliced = splice_cell(CELL)

    assert spliced.moved == ["XA1R1", "XA1R2"]
    assert spliced.ports == PORTS + ["a1_out", "pgate"]

    before = CELL.splitlines()
    after = spliced.text.splitlines()
    assert len(after) == len(before)
    changed = {index: line for index, line in enumerate(after) if line != before[index]}
    assert changed == {
        before.index(HEADER): HEADER + " a1_out pgate",
        before.index(f"XA1R1 pgate vcm_ref a1_tail avss {NFET} w=4 l=2 nf=1"):
            f"XA1R1 a1_out vcm_ref a1_tail avss {NFET} w=4 l=2 nf=1",
        before.index(f"XA1R2 pgate vcm_ref a1_tail avss {NFET} w=4 l=2 nf=1"):
            f"XA1R2 a1_out vcm_ref a1_tail avss {NFET} w=4 l=2 nf=1",
    }


BLOCK_ONLY = CELL.split(".ends oscillator_core")[0]
FINGER_2 = f"XA1R2 pgate vcm_ref a1_tail avss {NFET} w=4 l=2 nf=1\n"

GARBLED = {
    "no_device": (edited(edited(CELL, "XA1R1 pgate", "XA1R1 a1_drain"), "XA1R2 pgate", "XA1R2 a1_drain"),
                  re.escape("found 0 (none)")),
    "one_finger": (edited(CELL, FINGER_2, ""), re.escape("found 1 (XA1R1)")),
    "three_fingers": (edited(CELL, FINGER_2, FINGER_2 + FINGER_2.replace("XA1R2", "XA1R3")),
                      re.escape("found 3 (XA1R1, XA1R2, XA1R3)")),
    "no_subckt": (edited(CELL, HEADER + "\n", ""), "expected one subcircuit oscillator_core, found 0"),
    "two_subckts": (CELL + BLOCK_ONLY + ".ends oscillator_core\n",
                    "expected one subcircuit oscillator_core, found 2"),
    "no_ends": (BLOCK_ONLY, "has no .ends"),
    "ends_after_next_subckt": (edited(CELL, ".ends oscillator_core\n", ""), "holds another .subckt"),
    "no_ports": (edited(CELL, HEADER + "\n", ".subckt oscillator_core\n"), "has no ports"),
    "three_nodes": (edited(CELL, "XA1R1 pgate vcm_ref a1_tail avss", "XA1R1 pgate vcm_ref a1_tail"),
                    "needs 4 nodes, found 3"),
    "model_only": (edited(CELL, f"XA1R1 pgate vcm_ref a1_tail avss {NFET}", "XA1R1"), "no model or nodes"),
    "continuation_first": ("+ w=4 l=2\n" + CELL, "continuation with no line before it"),
    "unreadable_line": (edited(CELL, FINGER_2, FINGER_2 + "?? pgate vcm_ref\n"), "unreadable line"),
    "empty": ("", "expected one subcircuit oscillator_core, found 0"),
    "both_channel_terminals": (edited(CELL, "XA1R1 pgate vcm_ref a1_tail", "XA1R1 pgate vcm_ref pgate"),
                               "XA1R1: both channel terminals are on pgate"),
    "already_joined": (edited(CELL, FINGER_2, FINGER_2 + "Rkeep a1_out avss 1k\n"), "already uses the name a1_out"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_splice_refuses(case):
    text, message = GARBLED[case]
    with pytest.raises(LoopError, match=message):
        splice_cell(text)


def test_splice_refuses_zero_count():
    with pytest.raises(LoopError, match="1 or more"):
        splice_cell(CELL, count=0)


def test_splice_leaves_other_models():
    other = f"XA1P1 pgate vcm_ref avdd avdd {PFET} w=5 l=2 nf=1"
    spliced = splice_cell(edited(CELL, FINGER_2, FINGER_2 + other + "\n"))

    assert spliced.moved == ["XA1R1", "XA1R2"]
    assert other in spliced.text.splitlines()


def test_splice_keeps_pgate_port():
    spliced = splice_cell(edited(CELL, HEADER + "\n", HEADER + " pgate\n"))

    assert spliced.ports == PORTS + ["pgate", "a1_out"]
    assert HEADER + " pgate a1_out" in spliced.text.splitlines()


# SPLICE ON AN EXTRACTED NETLIST
def test_splice_extracted():
    text = (CASES / "rc_extracted.spice").read_text()
    spliced = splice_cell(text)

    assert spliced.moved == ["X0", "X1"]
    assert spliced.ports == PORTS + ["a1_out", "pgate"]

    # Continuation lines come back joined, which is harmless to ngspice.
    joined = re.sub(r"\n\+\s*", " ", text)
    expected = edited(joined, HEADER + "\n", HEADER + " a1_out pgate\n")
    expected = edited(expected, "X0 a_12_34# vcm_ref__2 pgate__3 avss", "X0 a_12_34# vcm_ref__2 a1_out avss")
    expected = edited(expected, "X1 pgate__1 vcm_ref__1 a_12_34# avss", "X1 a1_out vcm_ref__1 a_12_34# avss")
    assert spliced.text == expected


def test_splice_refuses_drain_only_in_pieces():
    text = (CASES / "rc_extracted.spice").read_text()
    text = edited(edited(text, "R0 pgate pgate__1 12.5\n", ""), "C2 pgate avss 0.87f\n", "")
    with pytest.raises(LoopError, match="pgate"):
        splice_cell(text)


def test_splice_header_with_params_keyword():
    spliced = splice_cell(edited(CELL, HEADER + "\n", HEADER + " params: mult=1\n"))
    assert spliced.ports == PORTS + ["a1_out", "pgate"]
    assert HEADER + " a1_out pgate params: mult=1" in spliced.text.splitlines()


# COMMAND
COMMAND = [str(ROOT / "params" / "oscillator_core.toml"), str(ROOT / "params" / "primitives.toml"),
           str(ROOT / "params" / "links.toml")]


def netlist_missing(folder):
    return folder / "absent.spice"


def netlist_undecodable(folder):
    path = folder / "undecodable.spice"
    path.write_bytes(b"\xff\xfe\x00garbage\x81\n")
    return path


def netlist_garbled(folder):
    path = folder / "garbled.spice"
    path.write_text(edited(CELL, HEADER + "\n", ""))
    return path


@pytest.mark.parametrize("netlist, message", [
    (None, "SIGNOFF_NETLIST is not set"),
    (netlist_missing, "cannot read"),
    (netlist_undecodable, "cannot read"),
    (netlist_garbled, "expected one subcircuit oscillator_core, found 0"),
], ids=["unset", "missing", "undecodable", "garbled"])
def test_command_fails(netlist, message, tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if netlist is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))

    assert cmfb_loop.main(COMMAND) == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("error: ")
    assert message in printed.err
    assert "pm_deg" not in printed.out


# MARGINS
def shaped(frequency, knots, gains_db, phases_deg):
    """Loop gain whose dB and degrees are straight lines in log f between the knots."""
    logs = numpy.log10(frequency)
    gain = numpy.interp(logs, knots, gains_db)
    phase = numpy.interp(logs, knots, phases_deg)
    return 10 ** (gain / 20) * numpy.exp(1j * numpy.radians(phase))


def two_pole(frequency, dc, first, second):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def one_finger(full):
    half = full / 2
    return half / (1 + half)


# A0 = 100, f1 = 10 kHz, f2 = 1 MHz. With u = f^2, |T| = 1 gives
# u^2 / (f1 f2)^2 + u (1/f1^2 + 1/f2^2) + 1 - A0^2 = 0, that is
# 1e-20 u^2 + 1.0001e-8 u - 9999 = 0, so u = 6.17962e11 and f = 786.105 kHz.
# The margin is 180 - atan(78.6105) - atan(0.786105) = 180 - 89.2712 - 38.1710 = 52.5577 degrees.
# At 13 MHz, 40 - 10 log10(1 + 1300^2) - 10 log10(1 + 13^2) = 40 - 62.2789 - 22.3045 = -44.5834 dB.
TWO_POLE = {"dc": 100, "first": 1e4, "second": 1e6}
TWO_POLE_UGF_HZ = 786.105e3
TWO_POLE_PM_DEG = 52.5577
TWO_POLE_GAIN_13MHZ_DB = -44.5834
TWO_POLE_DC_DB = 40.0

# R8 loop T = 4 / (jx (1 + jx)), x = f / 1 MHz. At full current x^2 (1 + x^2) = 16, so
# x^2 = (sqrt(65) - 1) / 2 = 3.53113, x = 1.87913 and the margin is 90 - atan(1.87913) = 28.0202.
# At x = 13, 20 log10(4 / (13 sqrt(170))) = -32.5422 dB.
# With one finger spliced the probe reads (T/2) / (1 + T/2) = 2 / (2 - x^2 + jx), whose
# magnitude is 1 at x^2 = 3, x = 1.73205, where the phase is -120 degrees (margin 60).
# At x = 13, 20 log10(2 / |2 - 169 + 13j|) = -38.4600 dB.
# The integrator's pole sits at 10 Hz (DC gain 4e5), so the phase at 1 Hz is -5.7 degrees
# and not -90. That moves the margins by about 3e-4 degrees.
R8 = {"dc": 4e5, "first": 10.0, "second": 1e6}
R8_UGF_HZ = 1.87913e6
R8_PM_DEG = 28.0202
R8_GAIN_13MHZ_DB = -32.5422
R8_DC_DB = 111.998    # 112.041 - 10 log10(1 + 0.1^2)
R8_ONE_UGF_HZ = 1.73205e6
R8_ONE_PM_DEG = 60.0
R8_ONE_GAIN_13MHZ_DB = -38.4600
R8_ONE_BAND_HZ = 1e5    # above it T/2 has real part below -1/2, so the one-finger reading is above 0 dB

# On arrays the only error is interpolation on the sweep's grid, which reads the one-finger
# margin 0.017 degrees high at 100 points a decade. In ngspice the probe and the 1 Hz start
# add a little, so ngspice gets wider tolerances. Both are far inside a factor
# of 2 of A0 (the crossover moves by about 40 percent), a flipped sign (the margins refuse
# the loop) or a crossing read on the wrong side.
ARRAY_PM_DEG = 0.03
ARRAY_UGF = 1e-4
ARRAY_DB = 0.01
SPICE_PM_DEG = 0.1
SPICE_UGF = 2e-3
SPICE_DB = 0.05


# Loop and (margin, crossover, gain at 13 MHz, DC gain) from the closed forms above
ARRAY_LOOPS = {
    "two_pole": (TWO_POLE, (TWO_POLE_PM_DEG, TWO_POLE_UGF_HZ, TWO_POLE_GAIN_13MHZ_DB, TWO_POLE_DC_DB)),
    "r8_full": (R8, (R8_PM_DEG, R8_UGF_HZ, R8_GAIN_13MHZ_DB, R8_DC_DB)),
}


@pytest.mark.parametrize("name", list(ARRAY_LOOPS))
def test_margins_of_a_known_loop(name):
    poles, (margin, crossover, gain_top, gain_dc) = ARRAY_LOOPS[name]
    result = cmfb_loop.margins(BENCH_GRID, two_pole(BENCH_GRID, **poles))

    assert result.pm_deg == pytest.approx(margin, abs=ARRAY_PM_DEG)
    assert result.ugf_hz == pytest.approx(crossover, rel=ARRAY_UGF, abs=0)
    assert result.gain_top_db == pytest.approx(gain_top, abs=ARRAY_DB)
    assert result.dc_gain_db == pytest.approx(gain_dc, abs=ARRAY_DB)


def test_margins_r8_one_finger():
    loop = one_finger(two_pole(BENCH_GRID, **R8))

    # Below about 3 kHz the one-finger reading is just under 0 dB, so the whole sweep is refused.
    with pytest.raises(LoopError, match="never crosses 0 dB"):
        cmfb_loop.margins(BENCH_GRID, loop)

    band = BENCH_GRID >= R8_ONE_BAND_HZ
    result = cmfb_loop.margins(BENCH_GRID[band], loop[band])
    assert result.pm_deg == pytest.approx(R8_ONE_PM_DEG, abs=ARRAY_PM_DEG)
    assert result.ugf_hz == pytest.approx(R8_ONE_UGF_HZ, rel=ARRAY_UGF, abs=0)
    assert result.gain_top_db == pytest.approx(R8_ONE_GAIN_13MHZ_DB, abs=ARRAY_DB)


# Three crossings (down at 10^3.5, up at 10^5.5, down at 10^7.25 Hz) on a grid of 0.2 decade,
# whose points miss every crossing. Gain and phase are straight in log f between the knots,
# so the crossings and their phases are read exactly.
CROSSING_GRID = numpy.logspace(0, 9, 46)
CROSSING_KNOTS = [0, 3, 4, 5, 6, 7, 8, 9]
CROSSING_GAINS = [20, 20, -20, -20, 20, 20, -60, -80]
CROSSING_UGF_HZ = 10 ** 7.25
CROSSING_GAIN_13MHZ_DB = 20 - 80 * (math.log10(13e6) - 7)    # 10.8848 dB
CROSSING_PHASES = {
    # margins 30 at 10^3.5, 60 at 10^5.5, 55 at 10^7.25
    "least_first": ([-10, -140, -160, -130, -110, -120, -140, -170], 30.0),
    # margins 60 at 10^3.5, 60 at 10^5.5, 35 at 10^7.25
    "least_last": ([-10, -110, -130, -130, -110, -140, -160, -170], 35.0),
}


@pytest.mark.parametrize("case", CROSSING_PHASES)
def test_margins_least_of_crossings(case):
    phases, margin = CROSSING_PHASES[case]
    loop = shaped(CROSSING_GRID, CROSSING_KNOTS, CROSSING_GAINS, phases)
    result = cmfb_loop.margins(CROSSING_GRID, loop)

    assert result.pm_deg == pytest.approx(margin, abs=1e-9)
    assert result.ugf_hz == pytest.approx(CROSSING_UGF_HZ, rel=1e-9, abs=0)
    assert result.gain_top_db == pytest.approx(CROSSING_GAIN_13MHZ_DB, abs=1e-9)
    assert result.dc_gain_db == pytest.approx(20, abs=1e-9)


def falling(frequency, start_db, stop_db, phase_deg):
    """Gain straight in log f from start_db to stop_db over the sweep, at a fixed phase."""
    knots = numpy.log10([frequency[0], frequency[-1]])
    return shaped(frequency, knots, [start_db, stop_db], [phase_deg, phase_deg])


@pytest.mark.parametrize("start_db, stop_db, phase_deg, margin", [
    (0.01, -40, -45, 135),
    (20, -0.01, -45, 135),
    (20, -20, -89, 91),
    (20, -20, 89, 269),
], ids=["dc_gain", "top_gain", "phase_lagging", "phase_leading"])
def test_margins_inside_limits(start_db, stop_db, phase_deg, margin):
    result = cmfb_loop.margins(BENCH_GRID, falling(BENCH_GRID, start_db, stop_db, phase_deg))
    assert result.pm_deg == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("start_db, stop_db, phase_deg, message", [
    (-0.01, -40, -45, "never crosses 0 dB"),
    (20, 0.01, -45, "still"),
    (20, -20, -91, "positive"),
    (20, -20, 91, "positive"),
], ids=["dc_gain", "top_gain", "phase_lagging", "phase_leading"])
def test_margins_past_limits(start_db, stop_db, phase_deg, message):
    with pytest.raises(LoopError, match=message):
        cmfb_loop.margins(BENCH_GRID, falling(BENCH_GRID, start_db, stop_db, phase_deg))


@pytest.mark.parametrize("start, stop", [(1, 13.01e6), (12.99e6, 1e9)], ids=["stop", "start"])
def test_margins_top_inside_sweep(start, stop):
    frequency = numpy.geomspace(start, stop, 200)
    result = cmfb_loop.margins(frequency, falling(frequency, 20, -20, -45))
    assert result.pm_deg == pytest.approx(135, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(1, 12.99e6), (13.01e6, 1e9)], ids=["stop", "start"])
def test_margins_top_outside_sweep(start, stop):
    frequency = numpy.geomspace(start, stop, 200)
    with pytest.raises(LoopError, match="outside the sweep"):
        cmfb_loop.margins(frequency, falling(frequency, 20, -20, -45))


def bad_lengths():
    return BENCH_GRID, two_pole(BENCH_GRID, **TWO_POLE)[:-1]


def bad_finite():
    loop = two_pole(BENCH_GRID, **TWO_POLE)
    loop[400] = numpy.nan
    return BENCH_GRID, loop


def bad_rising():
    frequency = BENCH_GRID.copy()
    frequency[[400, 401]] = frequency[[401, 400]]
    return frequency, two_pole(BENCH_GRID, **TWO_POLE)


def bad_zero():
    loop = two_pole(BENCH_GRID, **TWO_POLE)
    loop[400] = 0
    return BENCH_GRID, loop


def bad_single():
    return BENCH_GRID[:1], two_pole(BENCH_GRID[:1], **TWO_POLE)


@pytest.mark.parametrize("rows, message", [
    (bad_lengths, "same length"),
    (bad_finite, "not finite"),
    (bad_rising, "rising"),
    (bad_zero, "exactly zero"),
    (bad_single, "two points"),
], ids=["lengths", "finite", "rising", "zero", "single"])
def test_margins_refuse_rows(rows, message):
    with pytest.raises(LoopError, match=message):
        cmfb_loop.margins(*rows())


# LOOP DATA
LOOP_DECK = """\
loop raw file stand-in
V1 in 0 dc 0 ac 1
R1 in 0 1k
.control
{analysis}
let loop = (2 * v(in) - j(3 * v(in))) * {scale}
write loop.raw {vectors}
.endc
.end
"""


def loop_raw(ngspice, analysis="ac dec 1 1 100", scale="frequency", vectors="loop"):
    ngspice(LOOP_DECK.format(analysis=analysis, scale=scale, vectors=vectors), [])
    return ngspice.folders[-1] / "loop.raw"


def test_read_data(ngspice):
    frequency, loop = cmfb_loop.read_data(loop_raw(ngspice))
    assert frequency.tolist() == pytest.approx([1.0, 10.0, 100.0], rel=1e-12, abs=0)
    assert loop.tolist() == pytest.approx([2 - 3j, 20 - 30j, 200 - 300j], rel=1e-12, abs=0)


def test_read_data_refuses_a_transient(ngspice):
    path = loop_raw(ngspice, analysis="tran 1n 10n", scale="1")
    with pytest.raises(LoopError, match="expected one plot 'AC Analysis', found \\['Transient Analysis'\\]"):
        cmfb_loop.read_data(path)


def test_read_data_refuses_a_missing_vector(ngspice):
    path = loop_raw(ngspice, vectors="v(in)")
    with pytest.raises(LoopError, match="no trace loop"):
        cmfb_loop.read_data(path)


def test_read_data_refuses_a_garbled_file(ngspice):
    path = loop_raw(ngspice)
    text = path.read_bytes()
    path.write_bytes(text[:text.index(b"Binary:")] + b"Binary:\n" + b"\x01\x02")
    with pytest.raises(LoopError, match="not readable as an ngspice raw file"):
        cmfb_loop.read_data(path)


def test_read_data_without_a_file(tmp_path):
    with pytest.raises(LoopError, match="no raw file"):
        cmfb_loop.read_data(tmp_path / "loop.raw")


# KNOWN ANSWERS IN NGSPICE
def read_loop(folder, text, cell, count, models, header, held=None):
    """Splice the cell, run the probe deck in folder and return the splice and the loop gain.

    A held device is commented out while the splice runs and put back afterwards,
    so it stays on pgate exactly as drawn.
    """
    if held:
        text = edited(text, f"\n{held} ", f"\n*{held} ")
    spliced = cmfb_loop.splice(text, cell, "vcm_ref", "pgate", count, models)
    netlist = spliced.text
    if held:
        netlist = edited(netlist, f"\n*{held} ", f"\n{held} ")
    return spliced, run_deck(folder, cell, spliced.ports, netlist, header)


def run_deck(folder, cell, ports, netlist, header):
    folder.mkdir()
    path = folder / "cell.spice"
    path.write_text(netlist)
    deck = cmfb_loop.deck(cell, ports, header, path, LINKS[DESIGN.link], DESIGN, "pgate")
    return cmfb_loop.simulate(deck, folder)


@pytest.fixture
def standin_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=3.3\n")
    return path


# Case file, cell and (margin, crossover, gain at 13 MHz, DC gain) from the closed forms above
LOOPS = {
    "two_pole": ("two_pole.spice", (TWO_POLE_PM_DEG, TWO_POLE_UGF_HZ, TWO_POLE_GAIN_13MHZ_DB, TWO_POLE_DC_DB)),
    "two_path": ("two_path.spice", (R8_PM_DEG, R8_UGF_HZ, R8_GAIN_13MHZ_DB, R8_DC_DB)),
}


@pytest.mark.parametrize("cell", list(LOOPS))
def test_loop_in_ngspice(tmp_path, standin_header, cell):
    name, (margin, crossover, gain_top, gain_dc) = LOOPS[cell]
    text = (CASES / name).read_text()
    spliced, (frequency, loop) = read_loop(tmp_path / "run", text, cell, 2, {"finger"}, standin_header)
    result = cmfb_loop.margins(frequency, loop)

    assert spliced.moved == ["XF1", "XF2"]
    assert result.pm_deg == pytest.approx(margin, abs=SPICE_PM_DEG)
    assert result.ugf_hz == pytest.approx(crossover, rel=SPICE_UGF, abs=0)
    assert result.gain_top_db == pytest.approx(gain_top, abs=SPICE_DB)
    assert result.dc_gain_db == pytest.approx(gain_dc, abs=SPICE_DB)


def test_positive_loop_in_ngspice(tmp_path, standin_header):
    text = edited((CASES / "two_pole.spice").read_text(), "pgate avss 5\n", "pgate avss -5\n")
    _, (frequency, loop) = read_loop(tmp_path / "run", text, "two_pole", 2, {"finger"}, standin_header)

    with pytest.raises(LoopError, match="positive"):
        cmfb_loop.margins(frequency, loop)


def test_r8_one_finger_in_ngspice(tmp_path, standin_header):
    text = (CASES / "two_path.spice").read_text()
    spliced, (frequency, loop) = read_loop(tmp_path / "run", text, "two_path", 1, {"finger"}, standin_header,
                                           held="XF2")

    assert spliced.moved == ["XF1"]
    assert "XF2 pgate vcm_ref control avss finger" in (tmp_path / "run" / "cell.spice").read_text().splitlines()
    with pytest.raises(LoopError, match="never crosses 0 dB"):
        cmfb_loop.margins(frequency, loop)

    band = frequency >= R8_ONE_BAND_HZ
    result = cmfb_loop.margins(frequency[band], loop[band])
    assert result.pm_deg == pytest.approx(R8_ONE_PM_DEG, abs=SPICE_PM_DEG)
    assert result.ugf_hz == pytest.approx(R8_ONE_UGF_HZ, rel=SPICE_UGF, abs=0)
    assert result.gain_top_db == pytest.approx(R8_ONE_GAIN_13MHZ_DB, abs=SPICE_DB)


# SPLICED AGAINST DRAWN ON THE REAL CELL
@pytest.fixture(scope="module")
def kit_header(kit_library, tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "header.spice"
    path.write_text(f".param vdd=3.3\n.lib {kit_library} tt\n")
    return path


@pytest.fixture(scope="module")
def full_splice(kit_header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("full_splice") / "run"
    spliced, (frequency, loop) = read_loop(folder, CELL, "oscillator_core", 2, {NFET}, kit_header)
    assert spliced.moved == ["XA1R1", "XA1R2"]
    return frequency, loop


@pytest.fixture(scope="module")
def one_finger_splice(kit_header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_finger_splice") / "run"
    spliced, (frequency, loop) = read_loop(folder, CELL, "oscillator_core", 1, {NFET}, kit_header, held="XA1R2")
    assert spliced.moved == ["XA1R1"]
    return frequency, loop


# The spliced and drawn decks are the same text, so the readings must agree to rounding.
SAME_READING = 1e-9


def test_spliced_matches_drawn(full_splice, kit_header, tmp_path):
    drawn = edited(CELL, HEADER + "\n", HEADER + " a1_out pgate\n")
    for name in ("XA1R1", "XA1R2"):
        drawn = edited(drawn, f"\n{name} pgate ", f"\n{name} a1_out ")
    ports = PORTS + ["a1_out", "pgate"]

    spliced = cmfb_loop.margins(*full_splice)
    by_hand = cmfb_loop.margins(*run_deck(tmp_path / "drawn", "oscillator_core", ports, drawn, kit_header))

    assert spliced.pm_deg == pytest.approx(by_hand.pm_deg, rel=SAME_READING)
    assert spliced.ugf_hz == pytest.approx(by_hand.ugf_hz, rel=SAME_READING, abs=0)
    assert spliced.gain_top_db == pytest.approx(by_hand.gain_top_db, rel=SAME_READING)
    assert spliced.dc_gain_db == pytest.approx(by_hand.dc_gain_db, rel=SAME_READING)


# Up to 1 MHz the two A1R fingers act as one ideal split, and the one-finger reading follows
# (T/2) / (1 + T/2) of the full reading to 0.5 percent and 0.3 degrees. Above that the
# fingers' own capacitance and output conductance part them.
SPLIT_TOP_HZ = 1e6
SPLIT_MAGNITUDE = 0.01
SPLIT_PHASE_DEG = 0.5


def test_one_finger_reads_closed_half_loop(full_splice, one_finger_splice):
    frequency, full = full_splice
    _, one = one_finger_splice
    below = frequency <= SPLIT_TOP_HZ
    ratio = one[below] / one_finger(full[below])

    assert numpy.abs(numpy.abs(ratio) - 1).max() < SPLIT_MAGNITUDE
    assert numpy.abs(numpy.degrees(numpy.angle(ratio))).max() < SPLIT_PHASE_DEG

    with pytest.raises(LoopError, match="never crosses 0 dB"):
        cmfb_loop.margins(frequency, one)


@pytest.mark.xfail(strict=True, raises=LoopError,
                   reason="with one finger spliced the loop reads (T/2)/(1+T/2), -0.38 dB at 1 Hz, "
                          "so margins() has no 0 dB crossing to read a margin from")
def test_one_finger_reads_larger_margin(full_splice, one_finger_splice):
    assert cmfb_loop.margins(*one_finger_splice).pm_deg > cmfb_loop.margins(*full_splice).pm_deg
