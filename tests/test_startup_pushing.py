import dataclasses
import math
import re
from pathlib import Path

import numpy
import pytest

from pistil import benches, block, frequency, link, params

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "oscillator_core.limits.toml"
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(ROOT / "params" / "oscillator_core.toml", PRIMITIVES)
DECKS = benches.render(DESIGN, link.load(ROOT / "params" / "links.toml"), LIMITS)
OSCILLATION = DECKS["oscillation.sp"]
STARTUP = DECKS["startup.sp"]
PUSHING = DECKS["pushing.sp"]

VDD = 3.3
TWO_PI = 2 * math.pi
PUSHING_FIGURES = ["pushing_pct", "freq_3v0_mhz", "freq_3v3_mhz", "freq_3v6_mhz"]
SUPPLIES = {"freq_3v0_mhz": 3.0, "freq_3v3_mhz": 3.3, "freq_3v6_mhz": 3.6}


# RUNNING
def supplied(deck, cell):
    """The deck with what signoff supplies placed under its title line."""
    title, body = deck.split("\n", 1)
    return "\n".join([title, f".param vdd={VDD}", cell, body])


def output_of(folder):
    return (folder / "ngspice.out").read_text()


def printed(output, name):
    return re.search(rf"^{re.escape(name)}\s*=", output, re.MULTILINE) is not None


def deck_seconds(deck, pattern):
    found = re.findall(pattern, deck, re.MULTILINE)
    assert len(found) == 1, f"expected one match of {pattern!r}, found {found}"
    return benches.spice_number(found[0])


def stand_in(tank, extra=""):
    """A cell whose tank nodes follow the B-source expressions in tank, a (p, n) pair."""
    return f"""\
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Btank_p tank_p avss v = {tank[0]}
Btank_n tank_n avss v = {tank[1]}
Rbias ibias avss 100k
{extra}.ends oscillator_core
"""


# STARTUP STAND-IN
FREQUENCY = 13.07e6
PERIOD = 1 / FREQUENCY
AMPLITUDE = 1.234           # final differential peak
COMMON_SHARE = 0.4567       # tank common mode as a share of v(avdd), so it ramps too
START = 1.5e-6              # envelope onset, after the kick
TAU = 1.0e-6
SLOW_TAU = 4.0e-6
SLOW_SHARE = 0.3            # of the amplitude, rising with SLOW_TAU
DIP_CENTRE = 7e-6
DIP_WIDTH = 0.7e-6
DIP_DEPTH = 0.5

STOP = deck_seconds(STARTUP, r"^tran\s+\S+\s+(\S+)\s+\S+\s+\S+\s*$")
STEP = deck_seconds(STARTUP, r"^tran\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$")

# Sampled peaks read low by up to 1 - cos(pi f h) of the swing (3.4e-3 with
# the 2 ns step). That lowers the final amplitude and so the threshold, and
# it can also hide the first lobe whose true peak is just past the threshold.
SAG = 1 - math.cos(math.pi * FREQUENCY * STEP)
GRID = numpy.arange(0.0, STOP, 0.1e-9)


@dataclasses.dataclass(frozen=True)
class Envelope:
    """Differential amplitude against time: a rise from START, optionally slow in part or with a dip."""

    tau: float = TAU
    slow: bool = False
    dip: bool = False
    latch: float = 0.0      # time at which the cell latches, 0 for never
    common: str = f"{COMMON_SHARE!r} * v(avdd)"

    def __call__(self, time):
        elapsed = numpy.maximum(time - START, 0.0)
        if self.slow:
            rise = 1 - (1 - SLOW_SHARE) * numpy.exp(-elapsed / self.tau) - SLOW_SHARE * numpy.exp(-elapsed / SLOW_TAU)
        else:
            rise = 1 - numpy.exp(-elapsed / self.tau)
        if self.dip:
            rise = rise * (1 - DIP_DEPTH * numpy.exp(-(((time - DIP_CENTRE) / DIP_WIDTH) ** 2)))
        return AMPLITUDE * rise

    def spice(self):
        elapsed = f"max(time - {START!r}, 0)"
        if self.slow:
            rise = (f"(1 - {1 - SLOW_SHARE!r} * exp(-{elapsed} / {self.tau!r})"
                    f" - {SLOW_SHARE!r} * exp(-{elapsed} / {SLOW_TAU!r}))")
        else:
            rise = f"(1 - exp(-{elapsed} / {self.tau!r}))"
        if self.dip:
            offset = f"((time - {DIP_CENTRE!r}) / {DIP_WIDTH!r})"
            rise = f"{rise} * (1 - {DIP_DEPTH!r} * exp(-{offset} * {offset}))"
        return f"{AMPLITUDE!r} * {rise}"

    def cell(self):
        half = f"0.5 * {self.spice()} * sin({TWO_PI * FREQUENCY!r} * time)"
        if self.latch:
            half = f"(time < {self.latch!r} ? {half} : 0.15)"
        return stand_in((f"{self.common} + {half}", f"{self.common} - {half}"))


def first_reach(envelope, level):
    """First time on a 0.1 ns grid at which the envelope reaches level."""
    values = envelope(GRID)
    above = numpy.flatnonzero(values >= level)
    assert above.size, f"the envelope never reaches {level}"
    return GRID[above[0]]


def t90_bounds(envelope):
    """Earliest and latest t90 that the deck may read from this envelope, in us.

    The final amplitude lies between the envelope at the start of the last
    100 cycles less the sag and the envelope at the end of the run. Once the
    envelope is past the threshold over the sag, the next lobe of |vdiff|,
    at most half a period on, reads above it.
    """
    window_start = STOP - 105 * PERIOD
    lowest = envelope(numpy.array([window_start]))[0] * (1 - SAG)
    highest = envelope(numpy.array([STOP]))[0]
    earliest = first_reach(envelope, 0.9 * lowest)
    latest = first_reach(envelope, 0.9 * highest / (1 - SAG)) + PERIOD / 2
    return 1e6 * earliest, 1e6 * latest


def test_startup_bounds_catch_a_factor_of_two():
    earliest, latest = t90_bounds(Envelope())
    assert earliest <= 1e6 * (START + TAU * math.log(10)) <= latest
    for tau in (TAU / 2, 2 * TAU):
        other = t90_bounds(Envelope(tau=tau))
        assert other[1] < earliest or other[0] > latest


@pytest.mark.parametrize("envelope", [Envelope(), Envelope(slow=True), Envelope(dip=True)],
                         ids=["single", "slow", "dip"])
def test_startup_known_answer(ngspice, envelope):
    earliest, latest = t90_bounds(envelope)
    found = ngspice(supplied(STARTUP, envelope.cell()), ["t90_us"])
    print(f"{envelope}: {found}, expected {earliest:.4f} to {latest:.4f} us")
    assert earliest <= found["t90_us"] <= latest


def test_slow_rise_moves_t90():
    # The slow part holds the envelope under 90 percent for over 2 us longer.
    single = t90_bounds(Envelope())
    slow = t90_bounds(Envelope(slow=True))
    assert slow[0] > single[1] + 2


def test_dip_reads_the_first_crossing():
    # The envelope passes 90 percent, falls to about half at the dip and
    # passes 90 percent again near 7.9 us.
    envelope = Envelope(dip=True)
    assert envelope(numpy.array([DIP_CENTRE]))[0] < 0.6 * AMPLITUDE
    earliest, latest = t90_bounds(envelope)
    after_dip = 1e6 * first_reach(lambda time: numpy.where(time > DIP_CENTRE, envelope(time), 0.0), 0.9 * AMPLITUDE)
    assert latest < 1e6 * DIP_CENTRE - 2 < after_dip


def test_startup_of_a_latched_cell_prints_no_figure(ngspice, tmp_path):
    common = f"{COMMON_SHARE!r} * v(avdd)"
    cell = stand_in((f"{common} + 0.3", f"{common} - 0.3"))
    with pytest.raises(AssertionError):
        ngspice(supplied(STARTUP, cell), ["t90_us"])
    assert not printed(output_of(tmp_path / "run1"), "t90_us")


# Latching 3.5 periods before the end is past the deck's limit of three, and
# 1.5 periods is inside it even when the last rising crossing is a period
# before the latch.
@pytest.mark.parametrize("periods, shown", [(3.5, False), (1.5, True), (200, False)])
def test_startup_that_stops_early(ngspice, tmp_path, periods, shown):
    envelope = Envelope(latch=STOP - periods * PERIOD)
    deck = supplied(STARTUP, envelope.cell())
    if shown:
        earliest, latest = t90_bounds(Envelope())
        found = ngspice(deck, ["t90_us"])
        assert earliest <= found["t90_us"] <= latest
        return
    with pytest.raises(AssertionError):
        ngspice(deck, ["t90_us"])
    output = output_of(tmp_path / "run1")
    assert "oscillation stopped before the end of the run" in output
    assert not printed(output, "t90_us")


# SETTLED COMMON MODE
SETTLED = benches.row_range(LIMITS, benches.SETTLED_ROW)


def offset_common(offset_mv):
    """A common mode that ramps with the supply and ends offset_mv from vcm_ref."""
    return f"{(DESIGN.vcm_ref + offset_mv / 1000) / VDD!r} * v(avdd)"


def test_settled_row_is_the_common_mode_limit():
    assert SETTLED == (-75.0, 75.0)


@pytest.mark.parametrize("offset_mv", [SETTLED[0] + 1, SETTLED[1] - 1], ids=["low", "high"])
def test_startup_inside_the_settled_range(ngspice, offset_mv):
    found = ngspice(supplied(STARTUP, Envelope(common=offset_common(offset_mv)).cell()),
                    ["t90_us", "final_cm_deviation_mv"])
    earliest, latest = t90_bounds(Envelope())
    assert earliest <= found["t90_us"] <= latest
    assert found["final_cm_deviation_mv"] == pytest.approx(offset_mv, rel=0, abs=0.01)


@pytest.mark.parametrize("offset_mv", [SETTLED[0] - 1, SETTLED[1] + 1], ids=["low", "high"])
def test_startup_outside_the_settled_range(ngspice, tmp_path, offset_mv):
    with pytest.raises(AssertionError):
        ngspice(supplied(STARTUP, Envelope(common=offset_common(offset_mv)).cell()), ["t90_us"])
    output = output_of(tmp_path / "run1")
    assert "common mode has not settled by the end of the run" in output
    assert not printed(output, "t90_us")


@pytest.mark.parametrize("row, message", [
    ('[[spec]]\nname = "common_mode"\nmax = 75\n', "numeric min and max"),
    ('[[spec]]\nname = "common_mode"\nmin = "low"\nmax = 75\n', "numeric min and max"),
    ('[[spec]]\nname = "common_mode"\nmin = 75\nmax = -75\n', "not below"),
    ('[[spec]]\nname = "other"\nmin = -75\nmax = 75\n', "expected one row named common_mode"),
    ('[[spec]\nname = "common_mode"\n', "not readable as TOML"),
], ids=["no_min", "text_min", "swapped", "missing", "garbled"])
def test_settled_range_refuses(tmp_path, row, message):
    path = tmp_path / "limits.toml"
    path.write_text(row)
    with pytest.raises(benches.BenchError, match=message):
        benches.row_range(path, benches.SETTLED_ROW)


def test_startup_without_cell_fails(ngspice, tmp_path):
    with pytest.raises(AssertionError):
        ngspice(supplied(STARTUP, ""), ["t90_us"])
    assert "unknown subckt" in output_of(tmp_path / "run1")


# PUSHING STAND-IN
PUSH_FREQUENCY = 13.07e6
PUSH_COMMON_MODE = DESIGN.vcm_ref + 0.0234

# The stand-in's crossings are read to about 1e-14 s, so each frequency is
# good to about 1e-9 and the pushing figure to about 1e-7 %.
PUSHING_RESOLUTION = 1e-6
FREQUENCY_TOLERANCE = 1e-8


def pushing_cell(slope, stops_at=None):
    """Frequency PUSH_FREQUENCY * (1 + slope * (v(avdd) - 3.3)), latching two thirds through the run at stops_at."""
    frequency_hz = f"{PUSH_FREQUENCY!r} * (1 + {slope!r} * (v(avdd) - 3.3))"
    half = f"{AMPLITUDE / 2!r} * sin({TWO_PI!r} * {frequency_hz} * time)"
    if stops_at is not None:
        latch = benches.TRANSIENT["stop_seconds"] * 2 / 3
        half = f"(time > {latch!r} && abs(v(avdd) - {stops_at!r}) < 0.05 ? 0.15 : {half})"
    return stand_in((f"{PUSH_COMMON_MODE!r} + {half}", f"{PUSH_COMMON_MODE!r} - {half}"))


def pushing_figures(ngspice, cell):
    """Run the pushing deck with cell and read its figures as the bench's post script does."""
    ngspice(supplied(PUSHING, cell), [])
    assert not any(printed(output_of(ngspice.folders[-1]), name) for name in PUSHING_FIGURES)
    return frequency.pushing(ngspice.folders[-1])


@pytest.mark.parametrize("slope", [0.01, -0.0005], ids=["rising", "falling"])
def test_pushing_known_answer(ngspice, slope):
    found = pushing_figures(ngspice, pushing_cell(slope))
    expected = 100 * 0.6 * slope
    print(f"slope {slope}/V: {found}, expected {expected:.6f} %")

    assert list(found) == PUSHING_FIGURES
    assert found["pushing_pct"] == pytest.approx(expected, rel=0, abs=PUSHING_RESOLUTION)
    for name, supply in SUPPLIES.items():
        frequency_mhz = PUSH_FREQUENCY * (1 + slope * (supply - 3.3)) / 1e6
        assert found[name] == pytest.approx(frequency_mhz, rel=FREQUENCY_TOLERANCE, abs=0), name


def test_pushing_resolution(ngspice):
    # 1e-3 % per volt, 6e-4 % from 3.0 to 3.6 V, under three steps of the meas
    # figures' 2.6e-4 % and read here within 10 % of itself
    found = pushing_figures(ngspice, pushing_cell(1e-5))
    print(f"1e-3 %/V: {found['pushing_pct']!r} %, expected 6e-4 %")
    assert found["pushing_pct"] == pytest.approx(6e-4, rel=0.1, abs=0)


def test_pushing_without_dependence_reads_zero(ngspice):
    found = pushing_figures(ngspice, pushing_cell(0.0))
    assert abs(found["pushing_pct"]) <= PUSHING_RESOLUTION
    for name in SUPPLIES:
        assert found[name] == pytest.approx(PUSH_FREQUENCY / 1e6, rel=FREQUENCY_TOLERANCE, abs=0), name


@pytest.mark.parametrize("supply", list(SUPPLIES.values()))
def test_pushing_run_that_stops_withholds_every_figure(ngspice, supply):
    with pytest.raises(frequency.FrequencyError, match=f"at {supply:g} V: .* so the oscillation stopped"):
        pushing_figures(ngspice, pushing_cell(0.01, stops_at=supply))


def test_pushing_of_a_latched_cell_prints_no_figure(ngspice):
    cell = stand_in((f"{PUSH_COMMON_MODE!r} + 0.3", f"{PUSH_COMMON_MODE!r} - 0.3"))
    with pytest.raises(frequency.FrequencyError, match="0 rising crossings, expected 101 or more"):
        pushing_figures(ngspice, cell)


def test_pushing_without_cell_fails(ngspice, tmp_path):
    with pytest.raises(AssertionError):
        pushing_figures(ngspice, "")
    assert "unknown subckt" in output_of(tmp_path / "run1")
    assert not list((tmp_path / "run1").glob("*.raw"))


# RENDERED DECKS
def window_lines(deck):
    return re.findall(r"^(?:meas tran t(?:end|mid|mid10|start|stop) |let tsearch ).*$", deck, re.MULTILINE)


def test_decks_render_whole():
    for name in ("startup.sp", "pushing.sp", "oscillation.sp"):
        text = DECKS[name]
        assert not re.search(r"\{\{|\}\}|\{%|%\}|\{#|#\}", text), f"{name} holds template text"
        assert text.splitlines()[0].startswith("oscillator_core "), name


def test_startup_deck_ramps_the_supply():
    ramp = deck_seconds(STARTUP, r"^Vdd avdd 0 pwl\(0 0 (\S+) \{vdd\}\)$")
    assert ramp == pytest.approx(1e-6, rel=1e-12, abs=0)
    ibias = re.findall(r"^Ibias avdd ibias pwl\(0 0 (\S+) (\S+)\)$", STARTUP, re.MULTILINE)
    vref = re.findall(r"^Vref vcm_ref 0 pwl\(0 0 (\S+) (\S+)\)$", STARTUP, re.MULTILINE)
    assert [tuple(map(benches.spice_number, pair)) for pair in ibias] == [(ramp, DESIGN.ibias)]
    assert [tuple(map(benches.spice_number, pair)) for pair in vref] == [(ramp, DESIGN.vcm_ref)]

    # The oscillation bench's pulse, 100 ns after the ramp
    kick = re.findall(r"^Ikick 0 tank_p pulse\(0 (\S+) (\S+) 1n 1n (\S+) 1\)$", STARTUP, re.MULTILINE)
    reference = re.findall(r"^Ikick 0 tank_p pulse\(0 (\S+) (\S+) 1n 1n (\S+) 1\)$", OSCILLATION, re.MULTILINE)
    assert len(kick) == len(reference) == 1
    current, delay, width = (benches.spice_number(value) for value in kick[0])
    assert (current, width) == (benches.spice_number(reference[0][0]), benches.spice_number(reference[0][2]))
    assert (current, width) == pytest.approx((10e-6, 50e-9), rel=1e-12, abs=0)
    assert delay - ramp == pytest.approx(100e-9, rel=1e-9, abs=0)
    assert (STOP, STEP) == pytest.approx((40e-6, 2e-9), rel=1e-12, abs=0)


def test_pushing_deck_steps_three_supplies():
    assert re.findall(r"^Vdd avdd 0 (\S+)$", PUSHING, re.MULTILINE) == ["{supply}"]
    runs = re.findall(r"^alterparam supply=(\S+)\nreset\ntran 1n (\S+) 0 (\S+)\nwrite (\S+) (.*)$", PUSHING,
                      re.MULTILINE)
    assert [float(supply) for supply, *_ in runs] == [3.0, 3.3, 3.6]
    assert {(stop, step) for _, stop, step, _, _ in runs} == {(benches.TRANSIENT["stop"], benches.TRANSIENT["max_step"])}
    assert [raw for *_, raw, _ in runs] == ["pushing_3v0.raw", "pushing_3v3.raw", "pushing_3v6.raw"]
    assert {vectors for *_, vectors in runs} == {" ".join(frequency.TRACES)}

    kick = re.findall(r"^Ikick .*$", PUSHING, re.MULTILINE)
    assert kick == re.findall(r"^Ikick .*$", OSCILLATION, re.MULTILINE)
    link_params = [line for line in PUSHING.splitlines() if line.startswith(".param c1=")]
    assert link_params == [line for line in OSCILLATION.splitlines() if line.startswith(".param c1=")]
    assert re.findall(r"^tran .*$", PUSHING, re.MULTILINE)[0] == re.findall(r"^tran .*$", OSCILLATION, re.MULTILINE)[0]


def test_window_is_shared():
    lines = window_lines(OSCILLATION)
    assert len(lines) == 6
    assert window_lines(STARTUP) == [line.replace(f"td={benches.TRANSIENT['midway']}", "td=20u") for line in lines]
