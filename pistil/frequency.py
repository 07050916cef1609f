import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import brentq

from pistil import spice

RAW_PREFIX = "pushing_"
TRACES = ("v(tank_p)", "v(tank_n)", "v(avdd)")

CYCLES = 100
STOPPED_PERIODS = 3     # a last crossing further than this from the end means the oscillation stopped
IRREGULAR = 0.1         # largest spread of one cycle about the window's mean period
FADING = 0.1            # largest fall of the swing from the first half of the window to the second
SUPPLY_RIPPLE = 1e-6    # V; each run holds its supply constant


class FrequencyError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    path: Path
    supply: float
    time: numpy.ndarray
    vdiff: numpy.ndarray


# CROSSINGS
def rising_crossings(time, values):
    """Times at which values pass zero going up, from the cubic through the two samples on each side.

    A crossing within the first or last sample interval has no second
    neighbour and is left out.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise FrequencyError("time and values must be rows of the same length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise FrequencyError("time or values are not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise FrequencyError("time must rise at every sample")

    found = []
    for index in numpy.flatnonzero((values[:-1] < 0) & (values[1:] >= 0)):
        if index < 1 or index + 2 >= len(time):
            continue
        step = time[index + 1] - time[index]
        before, start, end, after = values[index - 1:index + 3]
        slope = end - start

        # The cubic is written as the chord plus x (x - 1) (a + b x) on the
        # interval scaled to 0..1, so it meets both samples exactly and the
        # bracket always holds.
        outer = (time[[index - 1, index + 2]] - time[index]) / step
        residual = (numpy.array([before, after]) - start - slope * outer) / (outer * (outer - 1))
        b = (residual[1] - residual[0]) / (outer[1] - outer[0])
        a = residual[0] - b * outer[0]
        root = brentq(lambda x: start + slope * x + x * (x - 1) * (a + b * x), 0.0, 1.0, xtol=1e-14)
        found.append(time[index] + root * step)
    return numpy.array(found)


def last_cycles(crossings, stop, cycles=CYCLES):
    """The crossings that bound the last whole cycles before the final rising crossing of a run that ends at stop."""
    crossings = numpy.asarray(crossings, dtype=float)
    if len(crossings) < cycles + 1:
        raise FrequencyError(f"{len(crossings)} rising crossings, expected {cycles + 1} or more")
    window = crossings[-cycles - 1:]
    span = window[-1] - window[0]
    period = span / cycles
    if stop - window[-1] > STOPPED_PERIODS * period:
        raise FrequencyError(f"the last rising crossing is {(stop - window[-1]) / period:.1f} periods before "
                             f"the end, so the oscillation stopped")
    if window[0] < stop / 2:
        raise FrequencyError(f"the last {cycles} cycles start at {window[0] * 1e6:.3f} us, before the middle "
                             f"of the run")
    spread = numpy.abs(numpy.diff(window) / period - 1)
    if spread.max() > IRREGULAR:
        raise FrequencyError(f"a cycle of the window is {100 * spread.max():.0f} % off the mean period, so the "
                             f"crossings are not an oscillation")
    return window


def window_frequency(crossings, stop, cycles=CYCLES):
    """Frequency over the last whole cycles before the final rising crossing of a run that ends at stop."""
    window = last_cycles(crossings, stop, cycles)
    return cycles / (window[-1] - window[0])


def check_swing(time, values, window):
    """Refuse a window whose peak swing falls by more than FADING from its first half to its second.

    The ringing of a tank that no longer oscillates keeps crossing zero to the
    end of the run, so only its fading swing tells it from an oscillation.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.abs(numpy.asarray(values, dtype=float))
    middle = (window[0] + window[-1]) / 2
    halves = [values[(time >= window[0]) & (time < middle)], values[(time >= middle) & (time <= window[-1])]]
    if any(len(half) == 0 for half in halves):
        raise FrequencyError("a half of the window holds no sample")
    first, second = (half.max() for half in halves)
    if second < (1 - FADING) * first:
        raise FrequencyError(f"the peak swing falls from {first:.4g} to {second:.4g} over the window, so the "
                             f"oscillation is dying out")


# RAW FILES
def read_run(path):
    """One transient run's differential tank voltage and supply from its ngspice raw file."""
    path = Path(path)
    try:
        waves = spice.read_raw(path, "Transient Analysis", ("time", *TRACES))
    except spice.SpiceError as error:
        raise FrequencyError(str(error)) from None
    if any(numpy.iscomplexobj(wave) for wave in waves.values()):
        raise FrequencyError(f"{path}: a trace is complex")
    time, positive, negative, supply = (waves[name].astype(float) for name in ("time", *TRACES))
    if len(time) < 4:
        raise FrequencyError(f"{path}: {len(time)} points")
    if supply.max() - supply.min() > SUPPLY_RIPPLE:
        raise FrequencyError(f"{path}: the supply moves from {supply.min():.6g} to {supply.max():.6g} V")
    return Run(path, float(numpy.mean(supply)), time, positive - negative)


def run_frequency(run, cycles=CYCLES):
    try:
        window = last_cycles(rising_crossings(run.time, run.vdiff), run.time[-1], cycles)
        check_swing(run.time, run.vdiff, window)
        return cycles / (window[-1] - window[0])
    except FrequencyError as error:
        raise FrequencyError(f"{run.path.name} at {run.supply:.3g} V: {error}") from None


# PUSHING
def supply_name(supply):
    return f"{supply:.1f}".replace(".", "v")


def pushing(folder, cycles=CYCLES):
    """Figures of the pushing bench from the three raw files in folder, keyed by name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FrequencyError(f"no run folder at {folder}")
    paths = sorted(folder.glob(f"{RAW_PREFIX}*.raw"))
    if len(paths) != 3:
        raise FrequencyError(f"{folder}: expected 3 raw files {RAW_PREFIX}*.raw, found {len(paths)}")
    runs = sorted((read_run(path) for path in paths), key=lambda run: run.supply)
    names = [supply_name(run.supply) for run in runs]
    if len(set(names)) != 3:
        raise FrequencyError(f"{folder}: the runs share a supply ({', '.join(f'{run.supply:.6g} V' for run in runs)})")

    frequencies = [run_frequency(run, cycles) for run in runs]
    low, nominal, high = frequencies
    figures = {"pushing_pct": float(100 * (high - low) / nominal)}
    for name, frequency in zip(names, frequencies):
        figures[f"freq_{name}_mhz"] = float(frequency / 1e6)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.frequency",
                                     description="Print the pushing bench's figures from the raw files in $SIGNOFF_DIR.")
    parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise FrequencyError("SIGNOFF_DIR is not set")
        figures = pushing(folder)
    except FrequencyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
