import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pistil import params

COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "slow", "fast")
PARTS = 10      # a figure may move by one part in this many of its row's window
SAMPLE = re.compile(r"(^| )sample \d+( |$)")


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Window:
    row: str
    where: str
    before: float
    after: float
    delta: float
    tenth: float

    @property
    def ratio(self):
        return abs(self.delta) / self.tenth

    @property
    def passed(self):
        return abs(self.delta) <= self.tenth


# LIMITS
def bound(path, name, spec, key):
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{path}: row {name} has {key} = {value!r}, not a number")
    return float(value)


def read_limits(paths):
    """Each [[spec]] row's (min, max) by name over all the limits files, None for an absent bound."""
    limits = {}
    for path in paths:
        data = params.read_toml(path, error=StudyError, what="limits file")
        rows = data.get("spec")
        if not isinstance(rows, list) or not rows or not all(isinstance(spec, dict) for spec in rows):
            raise StudyError(f"{path}: no [[spec]] rows")
        for spec in rows:
            name = spec.get("name")
            if not isinstance(name, str) or not name:
                raise StudyError(f"{path}: a [[spec]] row has no name")
            if name in limits:
                raise StudyError(f"{path}: row {name} is named twice")
            low, high = bound(path, name, spec, "min"), bound(path, name, spec, "max")
            if low is not None and high is not None and not low < high:
                raise StudyError(f"{path}: row {name} has min {low:g} not below max {high:g}")
            limits[name] = (low, high)
    return limits


# VALUES
def read_values(path):
    """The figures of one values.csv by (row, where), in file order."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such values file")
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in COLUMNS if column not in (reader.fieldnames or ())]
            if missing:
                raise StudyError(f"{path}: no column {', '.join(missing)}")
            figures = {}
            for entry in reader:
                line = reader.line_num
                if None in entry or None in entry.values():
                    raise StudyError(f"{path}:{line}: {len(COLUMNS)} fields expected")
                try:
                    value = float(entry["value"])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise StudyError(f"{path}:{line}: value {entry['value']!r} is not a number")
                key = (entry["row"], entry["where"])
                if key in figures:
                    raise StudyError(f"{path}:{line}: {key[0]} at {key[1]} appears twice")
                figures[key] = Figure(entry["row"], entry["where"], value, entry["unit"], entry["netlist"])
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise StudyError(f"{path}: not readable as csv ({error})") from None
    return figures


# SELECTION
def at_corner(where, corners):
    return any(where == corner or where.startswith(corner + " ") for corner in corners)


def selected(figures, corners, samples):
    return {key: figure for key, figure in figures.items()
            if at_corner(figure.where, corners) and (samples or not SAMPLE.search(figure.where))}


# STUDY
def compare(limits, before_path, after_path, corners=CORNERS, samples=False):
    """The windowed figures of both runs, and the one-bound rows left unjudged with their figure counts."""
    runs = {}
    for label, path in (("before", before_path), ("after", after_path)):
        figures = read_values(path)
        for row, where in figures:
            if row not in limits:
                raise StudyError(f"{path}: row {row} is named by no limits file")
        runs[label] = selected(figures, corners, samples)
    before, after = runs["before"], runs["after"]

    for first, second, first_path, second_path in ((before, after, before_path, after_path),
                                                   (after, before, after_path, before_path)):
        for row, where in first:
            if (row, where) not in second:
                raise StudyError(f"{row} at {where} is in {first_path} but not in {second_path}")

    windows, unjudged = [], {}
    for key, first in before.items():
        second = after[key]
        for field in ("unit", "netlist"):
            if getattr(first, field) != getattr(second, field):
                raise StudyError(f"{key[0]} at {key[1]} has {field} {getattr(first, field)!r} before and "
                                 f"{getattr(second, field)!r} after")
        low, high = limits[first.row]
        if low is None or high is None:
            unjudged[first.row] = unjudged.get(first.row, 0) + 1
            continue
        windows.append(Window(first.row, first.where, first.value, second.value, second.value - first.value,
                              (high - low) / PARTS))
    if not windows:
        raise StudyError(f"no figure with a window at {' '.join(corners)} in both runs")
    return windows, unjudged


# REPORT
def report(windows, unjudged, limits):
    header = ("row", "where", "before", "after", "delta", "tenth", "verdict")
    table = [header] + [(window.row, window.where, f"{window.before:.6g}", f"{window.after:.6g}",
                         f"{window.delta:+.4g}", f"{window.tenth:.4g}", "pass" if window.passed else "fail")
                        for window in windows]
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    lines = []
    for line in table:
        cells = [cell.ljust(width) if column < 2 or column == 6 else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(line, widths))]
        lines.append("  ".join(cells).rstrip())

    for row, count in unjudged.items():
        low, high = limits[row]
        if low is None and high is None:
            side = "no bound"
        else:
            side = f"min {low:g} only" if high is None else f"max {high:g} only"
        lines.append(f"{row}: no window ({side}), {count} figures not judged")

    worst = max(windows, key=lambda window: window.ratio)
    failed = sum(not window.passed for window in windows)
    verdict = "PASS" if not failed else f"FAIL ({failed} past a tenth)"
    lines.append(f"{len(windows)} compared, largest |delta|/tenth {worst.ratio:.3f} at {worst.row} {worst.where}, "
                 f"{verdict}")
    return lines, not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.window_study",
                                     description="Compare two signoff runs' spec figures against a tenth of each "
                                                 "row's window.")
    parser.add_argument("limits", nargs="+", type=Path, help="limits files with the [[spec]] rows")
    parser.add_argument("--before", required=True, type=Path, help="values.csv of the reference run")
    parser.add_argument("--after", required=True, type=Path, help="values.csv of the changed run")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", action="store_true", help="compare the mismatch samples too")
    arguments = parser.parse_args(argv)
    try:
        limits = read_limits(arguments.limits)
        windows, unjudged = compare(limits, arguments.before, arguments.after, arguments.corners,
                                    arguments.samples)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines, passed = report(windows, unjudged, limits)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
