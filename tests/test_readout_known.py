import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest
import scipy.optimize

from pistil import benches, block, cmfb_loop, openloop, params, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "readout_ota"
LIMITS = ROOT / "signoff" / "readout_ota.limits.toml"
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(ROOT / "params" / "readout_ota.toml", PRIMITIVES)
DECKS = benches.render_ota(DESIGN, {}, LIMITS)
CELL = block.render(DESIGN, PRIMITIVES)

VDD = 3.3
TWO_PI = 2 * math.pi
CLOAD = benches.spice_number(benches.LOAD)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# RUNNING
def supplied(deck, cell, header=(f".param vdd={VDD}",)):
    """The deck with what signoff supplies placed under its title line."""
    title, body = deck.split("\n", 1)
    return "\n".join([title, *header, cell, body])


def run_printing(folder, deck):
    """Run a deck that prints a name more than once, and return the output.

    The ngspice fixture takes one value for each name, so these decks run
    through pistil.spice instead.
    """
    output = spice.batch(folder, "deck.spice", deck, 300)
    assert spice.alarm(output) is None, output[-2000:]
    return output


def values_of(output, name):
    return [float(value) for value in re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)]


# OPEN LOOP ON A TWO-POLE MACROMODEL
# The second pole sits ahead of the output stage, and the output pole takes
# the bench's load, so a wrong Cload moves the crossover. The stage limits
# within a few mV of its input offset, so only a working 1 GH feedback path at
# DC keeps it at full gain.
TRANSCONDUCTANCE = 0.5e-3
LINEAR = 5e-3      # tanh input scale
OFFSET = 10e-3     # at the stage's input
ROUT = 200e3
COUT = 0.1e-12
RPOLE = 1e3
CPOLE = 0.35e-12


def macromodel(sign=1, offset=OFFSET):
    first, second = ("out_n", "out_p") if sign > 0 else ("out_p", "out_n")
    return f"""\
.subckt readout_ota in_p in_n out_p out_n vocm ibias avdd avss
* SECOND POLE
Ediff diff avss in_p in_n 1
Rpole diff pole {RPOLE!r}
Cpole pole avss {CPOLE!r}

* OUTPUT STAGE
* Bout drives out_p up with in_p - in_n, and both outputs sit at vocm at balance.
Bout {first} {second} i = {TRANSCONDUCTANCE * LINEAR!r} * tanh((v(pole, avss) + {offset!r}) / {LINEAR!r})
Rout_p out_p vocm {ROUT!r}
Rout_n out_n vocm {ROUT!r}
Cout_p out_p avss {COUT!r}
Cout_n out_n avss {COUT!r}
Rbias ibias avss 100k
.ends readout_ota
"""


def two_pole(offset=OFFSET):
    """DC gain, poles in Hz, crossover in Hz and margin in degrees of the macromodel with the bench's load."""
    full = 2 * TRANSCONDUCTANCE * ROUT

    # Operating point: the holds put -vout on the input, and u = vin + offset
    balance = scipy.optimize.brentq(lambda u: u + full * LINEAR * math.tanh(u / LINEAR) - offset,
                                    -abs(offset) - LINEAR, abs(offset) + LINEAR, xtol=1e-15)
    gain = full / math.cosh(balance / LINEAR) ** 2
    first = 1 / (TWO_PI * ROUT * (COUT + CLOAD))
    second = 1 / (TWO_PI * RPOLE * CPOLE)

    # |A|^2 = 1 as a quadratic in f^2
    roots = numpy.roots([1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2])
    crossing = math.sqrt(max(root.real for root in roots))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return gain, first, second, crossing, margin


def response(frequency):
    gain, first, second, _, _ = two_pole()
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_macromodel_hand_figures():
    gain, first, second, crossing, margin = two_pole()
    assert gain == pytest.approx(2 * TRANSCONDUCTANCE * ROUT, rel=1e-4)
    assert abs(response(crossing)) == pytest.approx(1, rel=1e-9)
    assert 100e6 < crossing < second
    assert 55 < margin < 65
    assert first < benches.LOAD_FREQUENCY < crossing

    # Held at its offset alone, the stage is down to a tenth of its gain
    assert 2 * TRANSCONDUCTANCE * ROUT / math.cosh(OFFSET / LINEAR) ** 2 < gain / 10


def test_openloop_known_answer(ngspice):
    gain, _, _, crossing, margin = two_pole()
    ngspice(supplied(DECKS["openloop.sp"], macromodel()), [])
    found = openloop.figures(ngspice.folders[-1] / benches.OPEN_LOOP_DATA)
    print(f"openloop: {found}, expected gbw {crossing / 1e6:.4f} MHz, pm {margin:.3f} deg")

    assert found["gbw_mhz"] == pytest.approx(crossing / 1e6, rel=0.01, abs=0)
    assert found["pm_deg"] == pytest.approx(margin, abs=1)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    top = 20 * math.log10(abs(response(benches.LOAD_FREQUENCY)))
    assert found["gain_13mhz_db"] == pytest.approx(top, abs=0.01)


# With no offset the balanced point solves the positive loop too, and the
# operating point lands on it.
def test_openloop_positive_loop_fails(ngspice, monkeypatch, capsys):
    ngspice(supplied(DECKS["openloop.sp"], macromodel(sign=-1, offset=0.0)), [])
    folder = ngspice.folders[-1]
    with pytest.raises(cmfb_loop.LoopError, match="so the loop is positive"):
        openloop.figures(folder / benches.OPEN_LOOP_DATA)

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert openloop.main([]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert len(printed.err.splitlines()) == 1 and "so the loop is positive" in printed.err


# COMMON MODE ON IDEAL SOURCES
CASE_COUNT = len(benches.EDGES) * len(benches.SWINGS)


def ideal_buffer(offset, gain):
    return f"""\
.subckt readout_buffer tank_p tank_n out_p out_n vocm ibias avdd avss
Bout_p out_p avss v = v(vocm, avss) + {offset!r} + {gain!r} * v(tank_p, tank_n) / 2
Bout_n out_n avss v = v(vocm, avss) + {offset!r} - {gain!r} * v(tank_p, tank_n) / 2
Rbias ibias avss 100k
.ends readout_buffer
"""


@pytest.mark.parametrize("offset", [20e-3, -35e-3], ids=["above", "below"])
def test_commonmode_known_answer(tmp_path, offset):
    gain = 0.5
    output = run_printing(tmp_path, supplied(DECKS["commonmode.sp"], ideal_buffer(offset, gain)))
    errors = values_of(output, "cm_error_mv")
    gains = values_of(output, "gain")
    peaks = values_of(output, "out_peak_v")
    print(f"offset {offset * 1e3:g} mV: cm_error_mv {errors}, gain {gains}")

    assert len(errors) == len(gains) == len(peaks) == CASE_COUNT
    assert errors == pytest.approx([1e3 * offset] * CASE_COUNT, rel=0, abs=0.1)
    assert gains == pytest.approx([gain] * CASE_COUNT, rel=0.005, abs=0)
    swings = [swing for _ in benches.EDGES for swing in benches.SWINGS]
    assert peaks == pytest.approx([gain * swing for swing in swings], rel=0.005, abs=0)


# INPUT LOAD ON CAPACITORS
def loading_buffer(cap_p, cap_n, bridge=0.0):
    across = f"Cbridge tank_p tank_n {bridge!r}\n" if bridge else ""
    return f"""\
.subckt readout_buffer tank_p tank_n out_p out_n vocm ibias avdd avss
Cin_p tank_p avss {cap_p!r}
Cin_n tank_n avss {cap_n!r}
{across}Rout_p out_p vocm 1meg
Rout_n out_n vocm 1meg
Rbias ibias avss 100k
.ends readout_buffer
"""


# Ground capacitors at each pin and a bridge between them. The bridge reads
# twice at each pin in the differential mode and not at all in the common
# mode, so it catches a drive of the wrong phase.
LOADS = {
    "p_larger": (120e-15, 80e-15, 0.0),
    "n_larger": (80e-15, 120e-15, 0.0),
    "bridge": (120e-15, 80e-15, 30e-15),
}


@pytest.mark.parametrize("name", list(LOADS))
def test_input_load_known_answer(tmp_path, name):
    cap_p, cap_n, bridge = LOADS[name]
    output = run_printing(tmp_path, supplied(DECKS["input_load.sp"], loading_buffer(cap_p, cap_n, bridge)))
    expected_p = 1e15 * (cap_p + 2 * bridge)
    expected_n = 1e15 * (cap_n + 2 * bridge)
    print(f"{name}: cin_ff {values_of(output, 'cin_ff')}, expected {expected_p:g} and {expected_n:g}")

    assert values_of(output, "cin_ff") == pytest.approx([expected_p, expected_n], rel=0, abs=0.1)
    assert values_of(output, "cin_p_ff") == pytest.approx([expected_p], rel=0, abs=0.1)
    assert values_of(output, "cin_n_ff") == pytest.approx([expected_n], rel=0, abs=0.1)


# COMMON-MODE KICK AGAINST THE LOOP-GAIN PROBE
CORNERS = {corner["name"]: corner for corner in params.read_toml(LIMITS)["corner"]}
PM_MIN = benches.spec_row(LIMITS, "cmfb_phase_margin")["min"]
KICK_START = 10e-9    # the deck's pulse delay

# A response that returns past the settled value by more than this has rung
RINGING = 0.05

# Excursions below this share of the kick are numerical noise
FLOOR = 0.002


def corner_header(library, corner):
    """Kit models, temperature and supply of one corner of the limits file, as signoff sets them."""
    root = library.parent
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    missing = [name for name in files if not (root / name).is_file()]
    if missing:
        pytest.fail(f"no kit file {', '.join(missing)} under {root}")
    switches = [f".param {name}={value}" for name, value in (("mc_mm_switch", 0), ("mc_pr_switch", 0),
                ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    return "\n".join([f"* {corner['name']}", *switches, *(f".include {root / name}" for name in files),
                      f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]) + "\n"


@dataclass(frozen=True)
class Kick:
    peak_mv: float
    fall_ns: float          # 90 % to 10 % of the peak, on the way back
    undershoot: float       # deepest excursion past the settled value, over the peak
    reversals: int          # sign changes beyond the floor after the peak


def kick_response(time, common_mode):
    before = common_mode[time < KICK_START]
    deviation = common_mode - before.mean()
    top = int(numpy.argmax(deviation))
    peak = deviation[top]
    after = deviation[top:]

    def falling_through(level):
        index = int(numpy.flatnonzero(after < level * peak)[0])
        low, high = after[index - 1], after[index]
        fraction = (low - level * peak) / (low - high)
        return time[top + index - 1] + fraction * (time[top + index] - time[top + index - 1])

    signs = numpy.sign(after[numpy.abs(after) > FLOOR * peak])
    return Kick(peak_mv=1e3 * peak, fall_ns=1e9 * (falling_through(0.1) - falling_through(0.9)),
                undershoot=max(0.0, -after.min()) / peak,
                reversals=int(numpy.count_nonzero(numpy.diff(signs))))


def damping(overshoot):
    """Damping ratio of the second-order step with this fractional overshoot, 1 for none."""
    if overshoot <= 0:
        return 1.0
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def margin_of(zeta):
    """Phase margin in degrees of the two-pole loop whose closed loop has damping ratio zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


@pytest.mark.parametrize("zeta, overshoot, margin", [(0.5, 0.1630, 51.83), (1 / math.sqrt(2), 0.0432, 65.53),
                                                     (1.0, 0.0, 76.35)])
def test_second_order_relations(zeta, overshoot, margin):
    assert damping(overshoot) == pytest.approx(zeta, abs=2e-3)
    assert margin_of(zeta) == pytest.approx(margin, abs=0.01)


# Closed-loop step of the probe's loop gain on a 100 kHz grid to the top of the
# sweep, over 100 ns at 0.2 ns, which spans the return and the undershoot
STEP_GRID_HZ = 100e3
STEP_TIMES = numpy.arange(0, 100e-9, 0.2e-9)


def step_error(frequency, loop):
    """1 - y(t) for the unit step y of T/(1+T), from the real part of the closed loop.

    A short kick into both outputs, well above the loop's low pole, returns as
    this error does, because the outputs' own impedance is near 1/sC there.
    """
    closed = (loop / (1 + loop)).real
    grid = numpy.arange(0, frequency[-1], STEP_GRID_HZ)
    real = numpy.interp(numpy.log(numpy.maximum(grid, frequency[0])), numpy.log(frequency), closed)

    # y(t) = 2/pi times the integral of Re(T/(1+T)) sin(wt)/w over w, by the
    # trapezoid rule, with sin(wt)/w written as t sinc(2ft) so that w = 0 is finite.
    weights = numpy.full(len(grid), TWO_PI * STEP_GRID_HZ)
    weights[[0, -1]] /= 2
    kernel = STEP_TIMES[:, None] * numpy.sinc(2 * numpy.outer(STEP_TIMES, grid))
    return 1 - 2 / math.pi * kernel @ (real * weights)


def test_step_error_known_answer():
    # Two poles with the closed loop at zeta 0.5, on the probe's own grid
    gain, low, zeta = 100.0, TWO_PI * 200e3, 0.5
    ratio = (4 * zeta ** 2 * (1 + gain) - 2 + math.sqrt((4 * zeta ** 2 * (1 + gain) - 2) ** 2 - 4)) / 2
    high = ratio * low
    frequency = numpy.logspace(0, 9, 901)
    s = 1j * TWO_PI * frequency
    error = step_error(frequency, gain / ((1 + s / low) * (1 + s / high)))

    natural = math.sqrt(low * high * (1 + gain))
    assert (low + high) / (2 * natural) == pytest.approx(zeta, rel=1e-9)
    damped = natural * math.sqrt(1 - zeta ** 2)
    final = gain / (1 + gain)
    envelope = numpy.exp(-zeta * natural * STEP_TIMES)
    exact = 1 - final * (1 - envelope * (numpy.cos(damped * STEP_TIMES)
                                         + zeta / math.sqrt(1 - zeta ** 2) * numpy.sin(damped * STEP_TIMES)))
    assert numpy.abs(error - exact).max() < 5e-4

    step = kick_response(numpy.concatenate([[0.0], KICK_START + STEP_TIMES]),
                         numpy.concatenate([[0.0], error - exact[-1]]))
    assert step.undershoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=2e-3)


def probe(header, folder):
    """Frequency and loop gain of the CMFB loop of the schematic, as pistil.cmfb_loop reads them."""
    gate, drain, count, models = cmfb_loop.expected(DESIGN, PRIMITIVES)
    spliced = cmfb_loop.splice(CELL, DESIGN.name, gate, drain, count, models)
    folder.mkdir()
    netlist = folder / "spliced.spice"
    netlist.write_text(spliced.text)
    text = cmfb_loop.deck(DESIGN.name, spliced.ports, header, netlist, None, DESIGN, drain)
    return cmfb_loop.simulate(text, folder)


# The kick's fall time against the closed-loop step's, and its undershoot
# against the step's overshoot. The outputs' impedance is only near 1/sC,
# which moves the undershoot more than the fall time, so the undershoot has
# the looser bound.
FALL_TOLERANCE = 0.15
UNDERSHOOT_FACTOR = 2
RISE_FACTOR = 1.5      # against 0.35/ugf, the one-pole rise time


@pytest.mark.parametrize("corner", list(CORNERS))
def test_kick_agrees_with_probe(ngspice, kit_library, tmp_path, corner):
    header = tmp_path / "header.spice"
    header.write_text(corner_header(kit_library, CORNERS[corner]))
    frequency, loop_gain = probe(header, tmp_path / "probe")
    loop = cmfb_loop.margins(frequency, loop_gain)

    (tmp_path / "readout_ota.spice").write_text(CELL)
    supplies = [f".include {header}", f".param ibias={DESIGN.ibias!r} vocm={DESIGN.vocm!r}"]
    ngspice(supplied((CASES / "kick.sp").read_text(), f".include {tmp_path / 'readout_ota.spice'}", supplies), [])
    waves = spice.read_raw(ngspice.folders[-1] / "kick.raw", "Transient Analysis", ("time", "cm"))
    kick = kick_response(waves["time"].real, waves["cm"].real)

    # The step's error settles near 1/(1+T0), where the kick settles at zero.
    error = step_error(frequency, loop_gain)
    step = kick_response(numpy.concatenate([[0.0], KICK_START + STEP_TIMES]),
                         numpy.concatenate([[0.0], error - error[-1]]))

    estimate = margin_of(damping(kick.undershoot))
    rise_ns = 1e9 * 0.35 / loop.ugf_hz
    print(f"{corner}: probe pm {loop.pm_deg:.2f} deg, ugf {loop.ugf_hz / 1e6:.3f} MHz, "
          f"step fall {step.fall_ns:.2f} ns, overshoot {100 * step.undershoot:.2f} %; kick {kick.peak_mv:.3f} mV, fall {kick.fall_ns:.2f} ns "
          f"(0.35/ugf {rise_ns:.2f} ns), undershoot {100 * kick.undershoot:.2f} %, {kick.reversals} reversals, "
          f"pm from undershoot {estimate:.1f} deg")

    assert loop.pm_deg > PM_MIN
    assert estimate > PM_MIN
    assert kick.reversals <= 1
    assert kick.undershoot < RINGING
    assert rise_ns / RISE_FACTOR < kick.fall_ns < RISE_FACTOR * rise_ns
    assert kick.fall_ns == pytest.approx(step.fall_ns, rel=FALL_TOLERANCE)
    assert step.undershoot / UNDERSHOOT_FACTOR < kick.undershoot < step.undershoot * UNDERSHOOT_FACTOR
