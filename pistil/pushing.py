import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pistil import benches, params, spice

ROW = "supply_pushing"
FIGURE = "pushing.pushing_pct"
FIGURES = ("pushing_pct", "freq_3v0_mhz", "freq_3v3_mhz", "freq_3v6_mhz")

# Process sections of the kit library, each with typical resistors and capacitors
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

WORKERS = 2
TIMEOUT = 900
TAIL = 8    # log lines quoted in an error

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PushingError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = ""
    cap: str = ""


# LIMITS
def corners(limits_path):
    """The [[corner]] tables of the limits file, in file order."""
    path = Path(limits_path)
    tables = params.read_toml(path, PushingError, "limits file").get("corner", [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise PushingError(f"{path}: expected [[corner]] tables")
    if not tables:
        raise PushingError(f"{path}: no corners")

    found = []
    for number, table in enumerate(tables, start=1):
        for key in ("name", "process", "temp"):
            if key not in table:
                raise PushingError(f"{path}: corner {number} has no {key}")
        name, process, temp = table["name"], table["process"], table["temp"]
        # The name becomes a run folder
        if not isinstance(name, str) or not re.fullmatch(r"\w[\w.-]*", name):
            raise PushingError(f"{path}: corner {number} has name {name!r}, expected a plain word")
        if process not in PROCESSES:
            raise PushingError(f"{path}: corner {name} has process {process!r}, expected one of {', '.join(PROCESSES)}")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise PushingError(f"{path}: corner {name} has temp {temp!r}, expected a number")
        if any(corner.name == name for corner in found):
            raise PushingError(f"{path}: corner {name} is given twice")
        found.append(Corner(name, process, float(temp), str(table.get("res", "")), str(table.get("cap", ""))))
    return found


def pushing_row(limits_path):
    """(min, max, stretch) of the supply pushing row."""
    row = benches.spec_row(limits_path, ROW)
    if row.get("figure") != FIGURE:
        raise PushingError(f"{limits_path}: row {ROW} reads {row.get('figure')!r}, expected {FIGURE}")
    if row.get("unit") != "%":
        raise PushingError(f"{limits_path}: row {ROW} is in {row.get('unit')!r}, expected %")
    stretch = row.get("stretch", False)
    if not isinstance(stretch, bool):
        raise PushingError(f"{limits_path}: row {ROW} has stretch {stretch!r}, expected true or false")
    low, high = benches.row_range(limits_path, ROW)
    return low, high, stretch


# DECK AND RUN
def library():
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PushingError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise PushingError(f"no model library at {path}")
    return path.resolve()


def corner_deck(deck, cell, library_path, corner):
    """The bench deck with the corner's models and temperature and the cell under its title line."""
    title, _, body = deck.partition("\n")
    header = f".lib {library_path} {corner.process}\n.temp {corner.temp:g}\n"
    return title + "\n" + header + cell.rstrip("\n") + "\n" + body


def figures(output):
    """Each figure printed as 'name = number', found exactly once in an output free of error words."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=(.*)$", output, re.MULTILINE)
        if len(found) != 1:
            raise PushingError(f"expected one {name} in the output, found {len(found)}")
        if not NUMBER.fullmatch(found[0].strip()):
            raise PushingError(f"{name} is not a number: {found[0].strip()!r}")
        values[name] = float(found[0])

    # Figure lines go first, so that a figure name never reads as an error word
    rest = re.sub(rf"^(?:{'|'.join(FIGURES)})\s*=.*$", "", output, flags=re.MULTILINE).lower()
    for word in ("error", "fatal"):
        if word in rest:
            raise PushingError(f"ngspice reported {word}")
    return values


def tail(path):
    return "\n".join(path.read_text().splitlines()[-TAIL:])


def simulate(text, folder, name, timeout):
    """Run one corner's deck in its own folder and return its figures."""
    log = Path(folder) / "ngspice.log"
    try:
        output = spice.batch(folder, "deck.sp", text, timeout)
    except spice.SpiceError as error:
        ending = f", which ends:\n{tail(log)}" if log.is_file() else ""
        raise PushingError(f"corner {name}: {error}{ending}") from None
    try:
        return figures(output)
    except PushingError as error:
        raise PushingError(f"corner {name}: {error}, see {log}, which ends:\n{tail(log)}") from None


# REPORT
def verdict(value, low, high):
    return "met" if low <= value <= high else "unmet"


def line(corner, values, low, high, stretch):
    kind = "stretch" if stretch else "binding"
    return (f"pushing {corner.name}: pushing_pct = {values['pushing_pct']:.4f} %, "
            f"{values['freq_3v0_mhz']:.6f} / {values['freq_3v3_mhz']:.6f} / {values['freq_3v6_mhz']:.6f} MHz "
            f"at 3.0 / 3.3 / 3.6 V, row {ROW} ({kind}, {low:g} to {high:g} %) "
            f"{verdict(values['pushing_pct'], low, high)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.pushing",
                                     description="Run the pushing bench at every corner of the limits file.")
    parser.add_argument("deck", type=Path, help="rendered pushing bench")
    parser.add_argument("cell", type=Path, help="cell netlist")
    parser.add_argument("limits", type=Path, help="the block's limits file")
    parser.add_argument("outdir", type=Path, help="folder for the corner runs")
    arguments = parser.parse_args(argv)
    try:
        found = corners(arguments.limits)
        low, high, stretch = pushing_row(arguments.limits)
        library_path = library()
        if shutil.which("ngspice") is None:
            raise PushingError("ngspice is not on PATH")
        texts = {}
        for path in (arguments.deck, arguments.cell):
            try:
                texts[path] = path.read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise PushingError(f"cannot read {path}: {error}") from None
        if not texts[arguments.deck].strip():
            raise PushingError(f"{arguments.deck} is empty")
    except (PushingError, benches.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    shifted = [corner.name for corner in found if corner.res or corner.cap]
    if shifted:
        print(f"note: res and cap of corner(s) {', '.join(shifted)} are not applied, because the kit's process "
              f"sections carry typical resistor and capacitor models")

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        runs = {corner.name: pool.submit(simulate,
                                         corner_deck(texts[arguments.deck], texts[arguments.cell], library_path, corner),
                                         arguments.outdir / corner.name, corner.name, TIMEOUT)
                for corner in found}

    status = 0
    for corner in found:
        try:
            values = runs[corner.name].result()
        except (PushingError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(line(corner, values, low, high, stretch))

        # A stretch row gates nothing, so only a binding one fails the run
        if not stretch and verdict(values["pushing_pct"], low, high) == "unmet":
            print(f"error: corner {corner.name}: binding row {ROW} is unmet", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
