import sys
from pathlib import Path

import klayout.db as kdb

# sky130 GDS layers of a contacted tap ring
RING_LAYERS = {"tap": (65, 44), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
CLOSED_LAYERS = ("tap", "li1", "met1")


class RingError(ValueError):
    pass


def _top(layout, cell):
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RingError(f"expected one top cell, found {len(tops)}")
        return tops[0]
    found = layout.cell(cell)
    if found is None:
        raise RingError(f"no cell named {cell}")
    return found


def ring_problems(gds, cell=None):
    """Problems with the ring drawn in the top cell itself; empty when it is closed and contacted."""
    path = Path(gds)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: not readable as GDS ({error})") from None
    top = _top(layout, cell)

    problems = []
    regions = {}
    for name, (layer, datatype) in RING_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()
        regions[name] = region
        if region.is_empty():
            problems.append(f"no {name} in {top.name}")
    if problems:
        return problems

    for name in CLOSED_LAYERS:
        rings = [polygon for polygon in regions[name].each() if polygon.holes() == 1]
        if not rings:
            problems.append(f"{name} forms no closed ring in {top.name}")

    # Contacts must follow the whole ring, so cuts grown by 0.3 um must close a ring;
    # the corner gaps that Magic leaves are about 0.4 um.
    for name in ("licon", "mcon"):
        band = regions[name].sized(300).merged()
        if not any(polygon.holes() == 1 for polygon in band.each()):
            problems.append(f"{name} cuts do not run all round the ring in {top.name}")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        sys.stderr.write("usage: python -m pistil.rings GDS [CELL]\n")
        return 2
    try:
        problems = ring_problems(argv[0], argv[1] if len(argv) == 2 else None)
    except RingError as error:
        print(f"FAIL {error}")
        return 1
    for problem in problems:
        print(f"FAIL {problem}")
    if problems:
        return 1
    print("PASS closed ring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
