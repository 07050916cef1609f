import math
import os
import subprocess
import sys

import numpy
import pytest

from pistil import frequency
from pistil.frequency import FrequencyError

FREQUENCY = 13.07e6
PERIOD = 1 / FREQUENCY
PHASE = 0.3
STOP = 30e-6


def sampled_sine(seed=1, points=20000, frequency_hz=FREQUENCY):
    """A sine on an uneven grid of 0.5 to 2 ns steps, as a simulator's time points fall."""
    generator = numpy.random.default_rng(seed)
    time = numpy.cumsum(generator.uniform(0.5e-9, 2e-9, points))
    return time, 0.6 * numpy.sin(2 * math.pi * frequency_hz * time + PHASE)


def exact_crossings(found, frequency_hz=FREQUENCY):
    """The true rising crossing nearest each found one."""
    cycle = numpy.round(found * frequency_hz + PHASE / (2 * math.pi))
    return (cycle - PHASE / (2 * math.pi)) / frequency_hz


# CROSSINGS
def test_crossings_of_a_sine():
    # Linear interpolation between these points errs by up to about 2 ps.
    time, values = sampled_sine()
    found = frequency.rising_crossings(time, values)
    assert len(found) == math.floor(time[-1] * FREQUENCY + PHASE / (2 * math.pi))
    assert numpy.abs(found - exact_crossings(found)).max() < 1e-14


def test_crossings_are_rising_only():
    time, values = sampled_sine()
    rising = frequency.rising_crossings(time, values)
    falling = frequency.rising_crossings(time, -values)
    assert numpy.abs((falling - rising[0]) / PERIOD % 1 - 0.5).max() < 1e-6


def test_crossing_in_an_end_interval_is_left_out():
    time = numpy.arange(8) * 1e-9
    values = numpy.array([-1.0, 1.0, 2.0, 1.0, -1.0, -2.0, -1.0, 1.0])
    assert len(frequency.rising_crossings(time, values)) == 0
    values = numpy.array([-2.0, -1.0, 1.0, 2.0, 1.0, -1.0, -2.0, -3.0])
    assert frequency.rising_crossings(time, values) == pytest.approx([1.5e-9], rel=1e-12, abs=0)


def test_crossing_on_a_sample():
    time = numpy.arange(6) * 1e-9
    values = numpy.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0])
    assert frequency.rising_crossings(time, values) == pytest.approx([2e-9], rel=1e-12, abs=0)


@pytest.mark.parametrize("time, values, message", [
    ([0.0, 1.0, 2.0], [1.0, 2.0], "same length"),
    ([0.0, 1.0, 2.0], [1.0, numpy.nan, 2.0], "not finite"),
    ([0.0, 1.0, 1.0], [-1.0, 1.0, 2.0], "rise at every sample"),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0], "rise at every sample"),
], ids=["lengths", "nan", "repeated", "falling"])
def test_crossings_refuse(time, values, message):
    with pytest.raises(FrequencyError, match=message):
        frequency.rising_crossings(time, values)


# WINDOW
def regular(count, period=PERIOD, last=STOP - 0.5 * PERIOD):
    return last - period * numpy.arange(count)[::-1]


def test_window_frequency():
    assert frequency.window_frequency(regular(200), STOP) == pytest.approx(FREQUENCY, rel=1e-12, abs=0)


def test_window_takes_the_last_cycles():
    # A slower start before the window does not count.
    crossings = numpy.concatenate([regular(50, 1.5 * PERIOD, STOP - 150.5 * PERIOD), regular(101)])
    assert frequency.window_frequency(crossings, STOP) == pytest.approx(FREQUENCY, rel=1e-12, abs=0)


@pytest.mark.parametrize("periods, stopped", [(2.99, False), (3.01, True)])
def test_window_three_periods_from_the_end(periods, stopped):
    crossings = regular(150, last=STOP - periods * PERIOD)
    if stopped:
        with pytest.raises(FrequencyError, match="3.0 periods before the end, so the oscillation stopped"):
            frequency.window_frequency(crossings, STOP)
    else:
        assert frequency.window_frequency(crossings, STOP) == pytest.approx(FREQUENCY, rel=1e-12, abs=0)


@pytest.mark.parametrize("count, shown", [(101, True), (100, False)])
def test_window_needs_the_cycles(count, shown):
    if shown:
        assert frequency.window_frequency(regular(count), STOP) == pytest.approx(FREQUENCY, rel=1e-12, abs=0)
    else:
        with pytest.raises(FrequencyError, match="100 rising crossings, expected 101 or more"):
            frequency.window_frequency(regular(count), STOP)


@pytest.mark.parametrize("offset, shown", [(1e-12, True), (-1e-12, False)], ids=["after", "before"])
def test_window_starts_after_the_middle(offset, shown):
    stop = 202 * PERIOD
    crossings = stop / 2 + offset + PERIOD * numpy.arange(101)
    if shown:
        assert frequency.window_frequency(crossings, stop) == pytest.approx(FREQUENCY, rel=1e-9, abs=0)
    else:
        with pytest.raises(FrequencyError, match="before the middle of the run"):
            frequency.window_frequency(crossings, stop)


def test_window_before_the_middle():
    # At 3 MHz the last 100 cycles reach back past 15 us.
    crossings = regular(101, period=1 / 3e6)
    with pytest.raises(FrequencyError, match="before the middle of the run"):
        frequency.window_frequency(crossings, STOP)


@pytest.mark.parametrize("stretch, regular_enough", [(1.09, True), (1.11, False)])
def test_window_irregular_cycle(stretch, regular_enough):
    steps = numpy.full(100, PERIOD)
    steps[40] *= stretch
    crossings = STOP - 0.5 * PERIOD - numpy.concatenate([[0.0], numpy.cumsum(steps[::-1])])[::-1]
    if regular_enough:
        assert frequency.window_frequency(crossings, STOP) == pytest.approx(100 / steps.sum(), rel=1e-12, abs=0)
    else:
        with pytest.raises(FrequencyError, match="not an oscillation"):
            frequency.window_frequency(crossings, STOP)


# SWING
def enveloped(change):
    """A sine of 200 cycles sampled at 1 ns whose peak moves by change, as a fraction, across the last 100."""
    time = numpy.arange(0.0, 200 * PERIOD, 1e-9)
    start = 100 * PERIOD
    envelope = numpy.where(time < start, 1.0, 1 + change * (time - start) / (100 * PERIOD))
    return time, envelope * numpy.sin(2 * math.pi * FREQUENCY * time), start + PERIOD * numpy.arange(101)


@pytest.mark.parametrize("change, held", [(-0.095, True), (-0.105, False), (0.105, True)],
                         ids=["falls_inside", "falls_past", "rises"])
def test_swing_over_the_window(change, held):
    # The halves' peaks differ by about half the change across the window.
    time, values, window = enveloped(2 * change)
    if held:
        frequency.check_swing(time, values, window)
    else:
        with pytest.raises(FrequencyError, match="so the oscillation is dying out"):
            frequency.check_swing(time, values, window)


def test_swing_needs_samples_in_both_halves():
    time, values, window = enveloped(0.0)
    with pytest.raises(FrequencyError, match="holds no sample"):
        frequency.check_swing(time[time < 150 * PERIOD], values[time < 150 * PERIOD], window)


# RAW FILES
SINE = "sin(2 * 3.141592653589793 * tone * time)"


def write_raws(ngspice, runs, vectors="v(tank_p) v(tank_n) v(avdd)", analysis="tran 1n 30u 0 2n",
               supply="Vdd avdd 0 {supply}", tone=SINE):
    """Run one deck that writes a raw file for each (name, supply, frequency) and return its folder."""
    lines = ["stand-in tank for the raw reader", ".param supply=0 tone=1", supply,
             f"Btank_p tank_p 0 v = 1.5 + 0.6 * {tone}", f"Btank_n tank_n 0 v = 1.5 - 0.6 * {tone}",
             "Rload tank_p tank_n 10k", ".control"]
    for name, level, frequency_hz in runs:
        lines += [f"alterparam supply={level!r}", f"alterparam tone={frequency_hz!r}", "reset", analysis,
                  f"write {name} {vectors}"]
    lines += [".endc", ".end"]
    ngspice("\n".join(lines) + "\n", [])
    return ngspice.folders[-1]


THREE = [("pushing_a.raw", 3.6, 13.3e6), ("pushing_b.raw", 3.0, 13.1e6), ("pushing_c.raw", 3.3, 13.2e6)]


def test_pushing_sorts_the_runs_by_supply(ngspice):
    # The file names run against the supplies, so the order comes from v(avdd).
    folder = write_raws(ngspice, THREE)
    found = frequency.pushing(folder)
    assert list(found) == ["pushing_pct", "freq_3v0_mhz", "freq_3v3_mhz", "freq_3v6_mhz"]
    assert found["pushing_pct"] == pytest.approx(100 * 0.2 / 13.2, rel=1e-7, abs=0)
    for name, tone in (("freq_3v0_mhz", 13.1), ("freq_3v3_mhz", 13.2), ("freq_3v6_mhz", 13.3)):
        assert found[name] == pytest.approx(tone, rel=1e-8, abs=0)


def test_pushing_falls_when_the_high_supply_is_slower(ngspice):
    runs = [("pushing_a.raw", 3.6, 13.1e6), ("pushing_b.raw", 3.0, 13.3e6), ("pushing_c.raw", 3.3, 13.2e6)]
    assert frequency.pushing(write_raws(ngspice, runs))["pushing_pct"] == pytest.approx(-100 * 0.2 / 13.2,
                                                                                        rel=1e-7, abs=0)


@pytest.mark.parametrize("runs, message", [
    (THREE[:2], "expected 3 raw files pushing_\\*.raw, found 2"),
    (THREE + [("pushing_d.raw", 3.45, 13.2e6)], "found 4"),
    ([THREE[0], ("pushing_b.raw", 3.3, 13.1e6), THREE[2]], "the runs share a supply"),
], ids=["two", "four", "shared_supply"])
def test_pushing_refuses_the_runs(ngspice, runs, message):
    with pytest.raises(FrequencyError, match=message):
        frequency.pushing(write_raws(ngspice, runs))


def test_pushing_refuses_a_missing_trace(ngspice):
    folder = write_raws(ngspice, THREE, vectors="v(tank_p) v(tank_n)")
    with pytest.raises(FrequencyError, match=r"no trace v\(avdd\)"):
        frequency.pushing(folder)


def test_pushing_refuses_an_ac_plot(ngspice):
    folder = write_raws(ngspice, THREE, analysis="ac dec 10 1 1meg")
    with pytest.raises(FrequencyError, match="expected one plot 'Transient Analysis', found \\['AC Analysis'\\]"):
        frequency.pushing(folder)


@pytest.mark.parametrize("ramp, moving", [(0.9e-6, False), (1.1e-6, True)])
def test_pushing_supply_must_hold(ngspice, ramp, moving):
    folder = write_raws(ngspice, THREE, supply=f"Bdd avdd 0 v = supply + {ramp!r} * time / 30e-6")
    if moving:
        with pytest.raises(FrequencyError, match="the supply moves from 3.+ to 3.+ V"):
            frequency.pushing(folder)
    else:
        assert frequency.pushing(folder)["pushing_pct"] == pytest.approx(100 * 0.2 / 13.2, rel=1e-7, abs=0)


def test_pushing_refuses_a_garbled_raw(ngspice):
    folder = write_raws(ngspice, THREE)
    path = folder / "pushing_b.raw"
    text = path.read_bytes()
    path.write_bytes(text[:text.index(b"Binary:")] + b"Binary:\n" + b"\x01\x02\x03")
    with pytest.raises(FrequencyError, match="pushing_b.raw"):
        frequency.pushing(folder)


def test_pushing_refuses_a_text_file(tmp_path):
    for name, _, _ in THREE:
        (tmp_path / name).write_text("time v(tank_p)\n0 1\n")
    with pytest.raises(FrequencyError, match=r"pushing_a.raw: expected one plot 'Transient Analysis', found \[\]"):
        frequency.pushing(tmp_path)


def test_pushing_without_a_folder(tmp_path):
    with pytest.raises(FrequencyError, match="no run folder"):
        frequency.pushing(tmp_path / "absent")


def test_read_run_without_a_file(tmp_path):
    with pytest.raises(FrequencyError, match="no raw file"):
        frequency.read_run(tmp_path / "pushing_3v0.raw")


# COMMAND
def post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "pistil.frequency"], capture_output=True, text=True,
                          env=environment, timeout=120)


def test_command_prints_the_figures(ngspice):
    result = post(write_raws(ngspice, THREE))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["pushing_pct", "freq_3v0_mhz", "freq_3v3_mhz", "freq_3v6_mhz"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(100 * 0.2 / 13.2, rel=1e-7, abs=0)


def test_command_without_signoff_dir():
    result = post(None)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "error: SIGNOFF_DIR is not set\n"


def test_command_on_a_stopped_run(ngspice):
    folder = write_raws(ngspice, THREE, tone=f"(time < 20e-6 ? {SINE} : 0.2)")
    result = post(folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "so the oscillation stopped" in result.stderr
