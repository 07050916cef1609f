import re
import subprocess
import sys
from pathlib import Path

import pytest

from pistil import window_study

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "window_study"
LIMITS = [CASES / "limits.toml", CASES / "own.toml"]
BEFORE = CASES / "before.csv"

# Figures of before.csv at tt, slow and fast that have a window, samples left out
WINDOWED = 7


def study(capsys, before=BEFORE, after=BEFORE, limits=LIMITS, extra=()):
    code = window_study.main([*map(str, limits), "--before", str(before), "--after", str(after), *extra])
    output = capsys.readouterr()
    return code, output.out.splitlines(), output.err.splitlines()


def figure_line(lines, row, where):
    """The cells of the table line for one figure."""
    found = [re.split(r"\s{2,}", line) for line in lines]
    found = [cells for cells in found if cells[:2] == [row, where]]
    assert len(found) == 1, f"expected one line for {row} at {where}:\n" + "\n".join(lines)
    return found[0]


def summary(lines):
    match = re.fullmatch(r"(\d+) compared, largest \|delta\|/tenth (\S+) at (.+), (PASS|FAIL.*)", lines[-1])
    assert match, lines[-1]
    return int(match.group(1)), float(match.group(2)), match.group(3), match.group(4)


def failed(capsys, **arguments):
    code, out, err = study(capsys, **arguments)
    assert code == 1
    assert out == []
    assert len(err) == 1 and err[0].startswith("error: "), err
    return err[0]


# UNCHANGED RUN
def test_same_run_passes(capsys):
    code, out, err = study(capsys)
    assert code == 0 and err == []
    count, ratio, _, verdict = summary(out)
    assert (count, ratio, verdict) == (WINDOWED, 0.0, "PASS")
    assert figure_line(out, "amplitude", "slow")[2:] == ["1.466", "1.466", "+0", "0.15", "pass"]


# TENTH OF THE WINDOW
@pytest.mark.parametrize("after, row, where, delta, tenth, passes", [
    ("rise_past.csv", "amplitude", "slow", 0.151, 0.15, False),
    ("rise_inside.csv", "amplitude", "slow", 0.149, 0.15, True),
    ("fall_past.csv", "common_mode", "tt", -15.1, 15, False),
    ("fall_inside.csv", "common_mode", "tt", -14.9, 15, True),
], ids=["rise_past", "rise_inside", "fall_past", "fall_inside"])
def test_tenth(capsys, after, row, where, delta, tenth, passes):
    code, out, err = study(capsys, after=CASES / after)
    assert err == []
    assert code == (0 if passes else 1)

    cells = figure_line(out, row, where)
    assert float(cells[4]) == pytest.approx(delta)
    assert float(cells[5]) == pytest.approx(tenth)
    assert cells[6] == ("pass" if passes else "fail")

    count, ratio, worst, verdict = summary(out)
    assert count == WINDOWED
    assert worst == f"{row} {where}"
    assert ratio == pytest.approx(abs(delta) / tenth, abs=1e-3)
    assert verdict == ("PASS" if passes else "FAIL (1 past a tenth)")


# LARGEST RATIO
# amplitude at tt moves 0.8 of a tenth and common_mode at slow 0.4, and the
# reversed file lists amplitude at tt last.
@pytest.mark.parametrize("before", ["before.csv", "before_reversed.csv"], ids=["larger_first", "larger_last"])
def test_largest_ratio(capsys, before):
    code, out, err = study(capsys, before=CASES / before, after=CASES / "two_moves.csv")
    assert code == 0 and err == []
    table = [re.split(r"\s{2,}", line)[:2] for line in out[1:1 + WINDOWED]]
    position = table.index(["amplitude", "tt"])
    assert position == (0 if before == "before.csv" else WINDOWED - 1)

    count, ratio, worst, verdict = summary(out)
    assert (count, worst, verdict) == (WINDOWED, "amplitude tt", "PASS")
    assert ratio == pytest.approx(0.8, abs=1e-3)
    assert float(figure_line(out, "common_mode", "slow")[4]) == pytest.approx(6.0)


# SELECTION
def test_samples_left_out_by_default(capsys):
    code, out, err = study(capsys, after=CASES / "sample_past.csv")
    assert code == 0 and err == []
    assert not any("sample" in line for line in out)
    assert summary(out)[0] == WINDOWED


def test_samples_included_on_request(capsys):
    code, out, err = study(capsys, after=CASES / "sample_past.csv", extra=["--samples"])
    assert code == 1 and err == []
    assert figure_line(out, "amplitude_mismatch", "tt sample 1")[6] == "pass"
    assert figure_line(out, "amplitude_mismatch", "tt sample 2")[6] == "fail"
    count, ratio, worst, verdict = summary(out)
    assert (count, worst, verdict) == (WINDOWED + 2, "amplitude_mismatch tt sample 2", "FAIL (1 past a tenth)")
    assert ratio == pytest.approx(0.29 / 0.15, abs=1e-3)


def test_corners_given(capsys):
    code, out, err = study(capsys, extra=["--corners", "slow"])
    assert code == 0 and err == []
    assert summary(out)[0] == 3
    places = [re.split(r"\s{2,}", line)[1] for line in out[1:4]]
    assert places == ["slow", "slow c1=21.5p c2=15p", "slow"]


@pytest.mark.parametrize("where, expected", [
    ("tt", True), ("tt c1=21.5p c2=15p", True), ("tt sample 3", True), ("ttx", False), ("slow", False),
])
def test_corner_match(where, expected):
    assert window_study.at_corner(where, ["tt"]) is expected


def test_one_bound_row_has_no_window(capsys):
    code, out, err = study(capsys)
    assert code == 0 and err == []
    assert "negative_conductance: no window (min 3 only), 2 figures not judged" in out
    assert not any(line.startswith("negative_conductance ") for line in out)


def test_command_line():
    command = [sys.executable, "-m", "pistil.window_study", *map(str, LIMITS), "--before", str(BEFORE),
               "--after", str(CASES / "rise_past.csv")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and result.stderr == ""
    assert result.stdout.splitlines()[-1].endswith("FAIL (1 past a tenth)")


# ERRORS
def test_missing_values_file(capsys):
    assert "no such values file" in failed(capsys, after=CASES / "absent.csv")


def test_missing_limits_file(capsys):
    assert "no such limits file" in failed(capsys, limits=[CASES / "limits.toml", CASES / "absent.toml"])


def test_limits_file_without_rows(capsys):
    assert "no [[spec]] rows" in failed(capsys, limits=[*LIMITS, CASES / "no_spec.toml"])


def test_limits_row_named_twice(capsys):
    assert "row cmfb_gain_13mhz is named twice" in failed(capsys, limits=[*LIMITS, CASES / "reversed_window.toml"])


def test_reversed_window(capsys):
    error = failed(capsys, limits=[CASES / "limits.toml", CASES / "reversed_window.toml"])
    assert "min -20 not below max -150" in error


@pytest.mark.parametrize("name, words", [
    ("no_value_column.csv", "no column value"),
    ("empty.csv", "no column row, where, value, unit, netlist"),
    ("text_value.csv", "value 'one and a half' is not a number"),
    ("short_line.csv", "5 fields expected"),
    ("twice.csv", "amplitude at tt appears twice"),
], ids=["no_value_column", "empty", "text_value", "short_line", "twice"])
@pytest.mark.parametrize("side", ["before", "after"])
def test_garbled_values(capsys, name, words, side):
    assert words in failed(capsys, **{side: CASES / name})


def test_row_without_limits(capsys):
    assert "row ring_frequency is named by no limits file" in failed(capsys, after=CASES / "unknown_row.csv")


def test_own_limits_file_left_out(capsys):
    error = failed(capsys, limits=[CASES / "limits.toml"])
    assert "row cmfb_gain_13mhz is named by no limits file" in error


@pytest.mark.parametrize("swap", [False, True], ids=["after_short", "before_short"])
def test_figure_in_one_run_only(capsys, swap):
    before, after = BEFORE, CASES / "missing_fast.csv"
    if swap:
        before, after = after, before
    error = failed(capsys, before=before, after=after)
    assert f"amplitude at fast is in {BEFORE} but not in {CASES / 'missing_fast.csv'}" in error


@pytest.mark.parametrize("name, field", [("unit_changed.csv", "unit"), ("schematic_view.csv", "netlist")])
def test_figure_changes_kind(capsys, name, field):
    assert f"has {field} " in failed(capsys, after=CASES / name)


def test_nothing_compared_at_unknown_corner(capsys):
    assert "no figure with a window at cold" in failed(capsys, extra=["--corners", "cold"])


def test_nothing_compared_with_one_bound_rows_only(capsys):
    one_bound = CASES / "one_bound.csv"
    assert "no figure with a window" in failed(capsys, before=one_bound, after=one_bound)
