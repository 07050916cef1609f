import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from pistil import params

# sky130 GDS layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "capm": (89, 44),
    "poly_resistor": (66, 13),    # marker that Magic writes over res_xhigh_po bodies
}

# Layers that must follow the ring's tap all round
RING_CONDUCTORS = ("li1", "met1")
RING_CUTS = ("licon", "mcon")

# Magic leaves gaps of about 0.4 um in the cut rows at the ring corners, so the
# cuts are grown by 0.3 um before they must close a ring.
CUT_REACH = 0.3    # um


class RingError(ValueError):
    pass


@dataclass
class CellResult:
    cell: str
    ring: str
    problems: list
    band: kdb.Region = field(default_factory=kdb.Region)    # the ring's tap, in the cell's own coordinates

    @property
    def line(self):
        if self.problems:
            return f"FAIL {self.cell}: {'; '.join(self.problems)}"
        return f"PASS {self.cell}: closed {self.ring} ring"


def read_gds(gds):
    path = Path(gds)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: not readable as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: expected one top cell, found {len(tops)}")
    return layout


def own(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index)).merged()


def tree(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def ring_tap(layout, cell, ring):
    """Tap of the given ring type drawn in the cell itself."""
    tap = own(layout, cell, "tap")
    if ring == "n":
        return tap & own(layout, cell, "nsdm") & own(layout, cell, "nwell")

    # A well from a sub-cell over the tap still spoils a p ring.
    return (tap & own(layout, cell, "psdm")) - tree(layout, cell, "nwell")


def filled(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def closes_around(region, inside):
    """True when one polygon of the region has a hole and encloses the whole inside."""
    for polygon in region.merged().each():
        if polygon.holes() and (inside - filled(polygon)).is_empty():
            return True
    return False


def devices(layout, cell):
    """Every device shape of the cell's whole hierarchy."""
    diffusion = tree(layout, cell, "diff")
    gates = diffusion & tree(layout, cell, "poly")
    return (gates + diffusion + tree(layout, cell, "capm") + tree(layout, cell, "poly_resistor")).merged()


def sub_rings(layout, cell, results):
    """(name, ring band) of every checked cell placed below this one, in this cell's coordinates."""
    found = []
    targets = [index for index in results if index != cell.cell_index()]
    if not targets:
        return found
    iterator = kdb.RecursiveInstanceIterator(layout, cell)
    iterator.targets = targets
    while not iterator.at_end():
        child = results.get(iterator.inst_cell().cell_index())
        if child is not None and not child.band.is_empty():
            found.append((child.cell, child.band.transformed(iterator.trans() * iterator.inst_trans())))
        iterator.next()
    return found


def check_cell(layout, cell, ring, results):
    result = CellResult(cell=cell.name, ring=ring, problems=[])
    tap = ring_tap(layout, cell, ring)
    if tap.is_empty():
        other = "n" if ring == "p" else "p"
        if ring_tap(layout, cell, other).is_empty():
            result.problems.append("no guard ring")
        else:
            needed = "an n ring" if ring == "n" else "a p ring"
            result.problems.append(f"no guard ring (the tap is {other}, {needed} is needed)")
        return result

    # outermost closed tap polygon
    closed = [polygon for polygon in tap.merged().each() if polygon.holes()]
    if not closed:
        result.problems.append("guard ring has a gap in tap")
        return result
    polygon = max(closed, key=lambda candidate: filled(candidate).area())
    result.band = kdb.Region(polygon)
    inside = filled(polygon) - result.band

    # contacts up to met1
    reach = int(round(CUT_REACH / layout.dbu))
    for name in RING_CONDUCTORS + RING_CUTS:
        drawn = own(layout, cell, name) & result.band
        if drawn.is_empty():
            result.problems.append(f"no {name} on the guard ring")
        elif name in RING_CONDUCTORS and not closes_around(drawn, inside):
            result.problems.append(f"guard ring has a gap in {name}")
        elif name in RING_CUTS and not closes_around(drawn.sized(reach), inside):
            result.problems.append(f"{name} cuts do not run all round the guard ring")

    # enclosure
    if not (devices(layout, cell) - inside).is_empty():
        result.problems.append("device outside the guard ring")
    for name, band in sub_rings(layout, cell, results):
        if not (band - inside).is_empty():
            result.problems.append(f"ring of {name} outside the guard ring")
    return result


def check(gds, parameter_set, top_ring="p"):
    """One CellResult per checked cell of a GDS, sub-cells first."""
    layout = read_gds(gds)
    top = layout.top_cell()
    checked = {top.cell_index(): parameter_set.primitives[top.name].ring
               if top.name in parameter_set.primitives else top_ring}
    for index in top.called_cells():
        name = layout.cell(index).name
        if name in parameter_set.primitives:
            checked[index] = parameter_set.primitives[name].ring

    results = {}
    for index in layout.each_cell_bottom_up():
        if index in checked:
            results[index] = check_cell(layout, layout.cell(index), checked[index], results)
    return list(results.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.rings",
                                     description="Check the guard ring of every checked cell of each GDS.")
    parser.add_argument("params", help="primitive parameter set (TOML)")
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--ring", choices=params.RINGS, default="p",
                        help="ring type of a top cell that is not a primitive (default p)")
    arguments = parser.parse_args(argv)

    try:
        parameter_set = params.load(arguments.params)
    except params.ParameterError as error:
        print(f"ERROR {error}")
        return 1

    status = 0
    for gds in arguments.gds:
        try:
            results = check(gds, parameter_set, arguments.ring)
        except RingError as error:
            print(f"ERROR {error}")
            status = 1
            continue
        for result in results:
            print(result.line)
            if result.problems:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
