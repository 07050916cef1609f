import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

SPLIT_PROBE_DECK = Path(__file__).parent / "cases" / "review" / "split_probe.cir"
LOOP_GAIN = 4    # T(s) = LOOP_GAIN / (s/w0 (1 + s/w0)), as in the deck
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# 1 percent and 1 degree are far inside the gap between the two readings
# (8 percent, 32 degrees) and catch a factor of 2 or a flipped phase sign.
FREQUENCY_TOLERANCE = 0.01
PHASE_TOLERANCE_DEG = 1.0


# HAND VALUES
def loop_gain(x):
    return LOOP_GAIN / (1j * x * (1 + 1j * x))


def one_path_reading(x):
    half = loop_gain(x) / 2
    return half / (1 + half)


def full_current_hand():
    x = math.sqrt((math.sqrt(1 + 4 * LOOP_GAIN**2) - 1) / 2)
    return x, 90 - math.degrees(math.atan(x))


def one_path_hand():
    # The reading (T/2)/(1 + T/2) has unit magnitude where Re(T/2) = -1/2.
    x = math.sqrt(LOOP_GAIN - 1)
    return x, 2 * math.degrees(math.atan(1 / x))


HAND = {"one": one_path_hand, "full": full_current_hand}


# NGSPICE RUN
@pytest.fixture(scope="module")
def split_probe_run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        return None
    folder = tmp_path_factory.mktemp("split_probe")
    shutil.copy(SPLIT_PROBE_DECK, folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(
        [ngspice, "-b", SPLIT_PROBE_DECK.name],
        cwd=folder, capture_output=True, text=True, timeout=120,
    )


def figures(run):
    if run is None:
        pytest.fail("ngspice is not on PATH")
    output = run.stdout + run.stderr
    if run.returncode != 0:
        pytest.fail(f"ngspice exited {run.returncode}:\n{output[-2000:]}")

    values = {}
    for name, text in FIGURE.findall(run.stdout):
        try:
            values[name] = float(text)
        except ValueError:
            pytest.fail(f"unparsed figure {name} = {text!r}:\n{output[-2000:]}")

    expected = {"ugf_one_x", "pm_one_deg", "ugf_full_x", "pm_full_deg", "num_threads"}
    missing = sorted(expected - set(values))
    if missing:
        pytest.fail(f"no figure {', '.join(missing)} in the ngspice output:\n{output[-2000:]}")
    assert values["num_threads"] == 1, "the run's own .spiceinit was not read"
    return values


# TESTS
def test_hand_values_are_unity_crossings():
    x_full, margin_full = full_current_hand()
    assert abs(loop_gain(x_full)) == pytest.approx(1, rel=1e-12)
    assert 180 + math.degrees(math.atan2(loop_gain(x_full).imag, loop_gain(x_full).real)) == pytest.approx(margin_full)

    x_one, margin_one = one_path_hand()
    reading = one_path_reading(x_one)
    assert abs(reading) == pytest.approx(1, rel=1e-12)
    assert 180 + math.degrees(math.atan2(reading.imag, reading.real)) == pytest.approx(margin_one)

    assert (x_one, margin_one) == pytest.approx((math.sqrt(3), 60))
    assert x_full == pytest.approx(1.879, abs=1e-3)
    assert margin_full == pytest.approx(28.0, abs=0.1)


@pytest.mark.parametrize("probe", ["one", "full"], ids=["one_path", "full_current"])
def test_probe_reading(split_probe_run, probe):
    values = figures(split_probe_run)
    x_hand, margin_hand = HAND[probe]()

    assert values[f"ugf_{probe}_x"] == pytest.approx(x_hand, rel=FREQUENCY_TOLERANCE)
    assert values[f"pm_{probe}_deg"] == pytest.approx(margin_hand, abs=PHASE_TOLERANCE_DEG)
