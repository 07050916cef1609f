import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pistil import params
from pistil.netlist import NetlistError, logical_lines, one, subcircuits, terminals
from pistil.drawing import RING_TAP, WIRE, Drawing, Rect, draw_ring, read_mag, run_magic

# Routing, in internal units of 0.005 um
STUB = 80           # met3 from a port to its bus
VIA = 80            # via2 and via3 squares
BUS = 120           # met4 bus width
BUS_PITCH = 240
METAL3_SPACE = 60
METAL4_SPACE = 60
LANDING = 100       # met3 where a stack lands alone, for its least area
CELL_GAP = 400      # between neighbouring cells
SLIDE = STUB + METAL3_SPACE     # steps of a ring port's stub along its ring
RING_PORT = "b"
CHANNEL_MARGIN = 400    # between a cell and the nearest bus
RING_GAP = 400      # between the cells and the block's own ring

# Magic orientations as (x, y) multipliers
ORIENTATIONS = {"0": (1, 1), "h": (-1, 1), "v": (1, -1), "180": (-1, -1)}


class LayoutError(ValueError):
    pass


# BLOCK NETLIST

@dataclass
class Instance:
    name: str
    cell: str
    nets: dict    # port: net


def read_block(text, name):
    """Port order of the block and every subcircuit instance of its top level, with their nets."""
    try:
        lines = logical_lines(text)
        table = subcircuits(lines)
        top = one(table, name)
        instances = []
        for line in lines[top.start + 1:top.end]:
            tokens = line.split(";")[0].split()
            if not tokens or tokens[0].startswith("*"):
                continue
            if not tokens[0].lower().startswith("x"):
                raise LayoutError(f"{name}: {tokens[0]} is not a primitive instance; every device must sit in one")
            nodes, cell, _ = terminals(tokens)
            inner = one(table, cell)
            if len(nodes) != len(inner.ports):
                raise LayoutError(f"{name}: {tokens[0]} gives {len(nodes)} nodes to the {len(inner.ports)} ports "
                                  f"of {cell}")
            instances.append(Instance(tokens[0], inner.name, dict(zip(inner.ports, nodes))))
    except NetlistError as error:
        raise LayoutError(f"netlist: {error}") from error
    return top.ports, instances


# CELL VIEWS

@dataclass
class Label:
    layer: str
    rect: Rect


@dataclass
class CellView:
    name: str
    bbox: Rect
    labels: dict = field(default_factory=dict)    # port: Label
    mirrors: dict = field(default_factory=dict)   # port: Label of its right-hand spine, where it has one


LABEL = re.compile(r"^[rf]label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)")


def cell_view(name, magdir):
    path = Path(magdir) / f"{name}.mag"
    if not path.is_file():
        raise LayoutError(f"{path}: primitive cell not built")
    layers = read_mag(path)
    shapes = [rect for layer, rects in layers.items() if layer != "checkpaint" for rect in rects]
    if not shapes:
        raise LayoutError(f"{path}: no shapes")
    bbox = shapes[0]
    for rect in shapes[1:]:
        bbox = bbox.union(rect)
    view = CellView(name, bbox)
    for line in path.read_text().splitlines():
        match = LABEL.match(line)
        if match:
            layer, x1, y1, x2, y2, text = match.groups()
            label = Label(layer, Rect(int(x1), int(y1), int(x2), int(y2)))
            if text not in view.labels:
                view.labels[text] = label
                continue
            if text in view.mirrors:
                raise LayoutError(f"{path}: {text} is labelled more than twice")
            first = view.labels[text]
            left, right = sorted((first, label), key=lambda one: one.rect.x1)
            view.labels[text], view.mirrors[text] = left, right
    return view


def transform(rect, orientation, x, y):
    sx, sy = ORIENTATIONS[orientation]
    xs = sorted((sx * rect.x1, sx * rect.x2))
    ys = sorted((sy * rect.y1, sy * rect.y2))
    return Rect(xs[0] + x, ys[0] + y, xs[1] + x, ys[1] + y)


# FLOORPLAN

@dataclass
class Placed:
    instance: Instance
    view: CellView
    orientation: str
    x: int          # where the cell's origin lands
    y: int

    @property
    def box(self):
        return transform(self.view.bbox, self.orientation, self.x, self.y)

    def label(self, port, mirror=False):
        label = (self.view.mirrors if mirror else self.view.labels).get(port)
        if label is None:
            raise LayoutError(f"{self.instance.name}: cell {self.view.name} has no label {port}")
        return Label(label.layer, transform(label.rect, self.orientation, self.x, self.y))


def centred(instance, view, orientation, top):
    """A cell centred on the axis with its top edge at the given height."""
    shape = transform(view.bbox, orientation, 0, 0)
    return Placed(instance, view, orientation, -(shape.x1 + shape.x2) // 2, top - shape.y2)


def overlaps(first, second, gap=0):
    return (first.x1 - gap < second.x2 and second.x1 - gap < first.x2
            and first.y1 - gap < second.y2 and second.y1 - gap < first.y2)


@dataclass
class Wire:
    net: str
    layer: str
    rect: Rect


def access(drawing, placed, port, shift=0, mirror=False):
    """Bring a port up to met3 at its label, or shifted along its ring, and return the point where the stub starts."""
    label = placed.label(port, mirror)
    rect = label.rect
    x, y = (rect.x1 + rect.x2) // 2, (rect.y1 + rect.y2) // 2 + shift
    half = VIA // 2
    if label.layer in ("via1", "metal2"):
        drawing.paint("via2", x - half, y - half, x + half, y + half)
    elif label.layer == "metal1":
        drawing.paint("via1", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)
        drawing.paint("metal2", x - half, y - half, x + half, y + half)
        drawing.paint("via2", x - half, y - half, x + half, y + half)
    elif label.layer == "metal4":
        drawing.paint("via3", x - half, y - half, x + half, y + half)
    elif label.layer != "metal3":
        raise LayoutError(f"{placed.instance.name}.{port}: label on {label.layer}, which the router cannot reach")
    return x, y


def too_close(first, second, space):
    """Two shapes of one layer nearer than the spacing; shapes of one net may touch or overlap instead."""
    a, b = first.rect, second.rect
    if first.layer != second.layer:
        return False
    near = a.x1 - space < b.x2 and b.x1 - space < a.x2 and a.y1 - space < b.y2 and b.y1 - space < a.y2
    touching = a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2
    return near and not (first.net == second.net and touching)


def check_spacing(wires, layer, space):
    same = [wire for wire in wires if wire.layer == layer]
    for index, first in enumerate(same):
        for second in same[index + 1:]:
            if too_close(first, second, space):
                raise LayoutError(f"{layer}: {first.net} at {first.rect} comes within {space} units of "
                                  f"{second.net} at {second.rect}")


def tie_to_ring(drawing, x, y):
    """Stack from a met4 bus down to the met1 of the ring, centred on (x, y)."""
    half = VIA // 2
    drawing.paint("metal3", x - LANDING // 2, y - LANDING // 2, x + LANDING // 2, y + LANDING // 2)
    for layer in ("via3", "via2", "metal2"):
        drawing.paint(layer, x - half, y - half, x + half, y + half)
    drawing.paint("via1", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)


def place_beside(entries, by_cell, views, column, side_x, column_box):
    """Cells left or right of the column, stacked down from its top or up from its bottom."""
    placed = []
    edges = {(side, align): (column_box.y2 if align == "top" else column_box.y1)
             for side in ("left", "right") for align in ("top", "bottom")}
    for cell, orientation, side, align in entries:
        view = views[cell]
        shape = transform(view.bbox, orientation, 0, 0)
        height = shape.y2 - shape.y1
        edge = edges[side, align]
        y1 = edge - height if align == "top" else edge
        edges[side, align] = y1 - CELL_GAP if align == "top" else y1 + height + CELL_GAP
        band = Rect(0, y1, 0, y1 + height)
        neighbours = [item.box for item in column if item.box.y1 < band.y2 and band.y1 < item.box.y2]
        if side == "left":
            x2 = min([side_x("left", band)] + [box.x1 - CELL_GAP for box in neighbours])
            x = x2 - shape.x2
        else:
            x1 = max([side_x("right", band)] + [box.x2 + CELL_GAP for box in neighbours])
            x = x1 - shape.x1
        placed.append(Placed(by_cell[cell], view, orientation, x, y1 - shape.y1))
    return placed


def draw_block(name, ports, instances, views, floorplan):
    by_cell = {instance.cell: instance for instance in instances}
    listed = [entry[0] for entry in floorplan["column"] + floorplan["beside"]]
    if sorted(listed) != sorted(by_cell):
        raise LayoutError(f"floorplan: column and beside list {sorted(listed)}, the schematic has {sorted(by_cell)}")
    tank = floorplan["axis"]
    channel = floorplan["channel"]
    nets = {net for instance in instances for net in instance.nets.values()}
    if sorted(channel + tank) != sorted(nets):
        raise LayoutError(f"floorplan: channel and axis list {sorted(channel + tank)}, the schematic's nets are "
                          f"{sorted(nets)}")
    ground = floorplan["ground"]
    top_ports = set(floorplan["top"])
    if ground not in ports or ground in top_ports or channel[0] != ground:
        raise LayoutError(f"floorplan: ground {ground!r} must be a port brought to the bottom edge and the "
                          f"channel's first bus, beside the tank bus")

    # MATCHED CELLS, CENTRED ON THE TANK AXIS FROM THE TOP DOWN
    column, top = [], 0
    for cell, orientation in floorplan["column"]:
        item = centred(by_cell[cell], views[cell], orientation, top)
        column.append(item)
        top = item.box.y1 - CELL_GAP

    # The tank buses clear every cell that has a tank port, tank_p to the left
    # of the axis and tank_n to the right, with a ground bus beside each.
    tank_cells = [item for item in column if set(item.instance.nets.values()) & set(tank)]
    if not tank_cells:
        raise LayoutError(f"floorplan: no column cell has a port on {tank}")
    half = max(max(-item.box.x1, item.box.x2) for item in tank_cells)
    tank_x = half + CHANNEL_MARGIN + BUS // 2
    bus_x = {tank[0]: -tank_x, tank[1]: tank_x}
    for index, net in enumerate(channel):
        bus_x[net] = -tank_x - (index + 1) * BUS_PITCH
    shield_x = tank_x + BUS_PITCH
    image_x = tank_x + 2 * BUS_PITCH
    tank_ys = [label_y(item, port) for item in column for port, net in item.instance.nets.items()
               if net in tank]
    tank_band = Rect(-shield_x, min(tank_ys) - STUB, shield_x, 0)

    def side_x(side, band):
        if side == "left":
            return min(bus_x.values()) - BUS // 2 - CHANNEL_MARGIN
        clear = tank_band.y1 < band.y2 and band.y1 < tank_band.y2
        return image_x + BUS // 2 + CHANNEL_MARGIN if clear else 0

    column_box = column[0].box
    for item in column[1:]:
        column_box = column_box.union(item.box)
    placed = column + place_beside(floorplan["beside"], by_cell, views, column, side_x, column_box)
    for index, first in enumerate(placed):
        for second in placed[index + 1:]:
            if overlaps(first.box, second.box, CELL_GAP // 2):
                raise LayoutError(f"floorplan: {first.instance.name} at {first.box} and {second.instance.name} at "
                                  f"{second.box} overlap")

    drawing = Drawing()
    for item in placed:
        drawing.lines.append(f"box values {item.x} {item.y} {item.x} {item.y}\n"
                             f"getcell {item.view.name} {item.orientation} child 0 0\n"
                             f"identify {item.instance.name}")

    # Stubs from every port to its bus; a tank port stays on its own side of the
    # axis. A cell's ring port is reached last, at the first height along the
    # ring, from its label towards the cell's centre, that no other stub uses.
    wires, spans, images = [], {net: [] for net in bus_x}, []
    for item in placed:
        for port, net in item.instance.nets.items():
            label = item.label(port)
            if label.layer == "metal3":
                wires.append(Wire(net, "metal3", label.rect))
    ordered = [(item, port, net) for item in placed for port, net in item.instance.nets.items()]
    ordered.sort(key=lambda entry: entry[1] == RING_PORT)
    for item, port, net in ordered:
        target = bus_x[net]
        label = item.label(port)
        y = (label.rect.y1 + label.rect.y2) // 2
        shifts = [0]
        if port == RING_PORT:
            inward = 1 if (item.box.y1 + item.box.y2) // 2 > y else -1
            shifts = [inward * step * SLIDE for step in range((item.box.y2 - item.box.y1) // 2 // SLIDE)]
        for shift in shifts:
            x = (label.rect.x1 + label.rect.x2) // 2
            stub = Wire(net, "metal3", Rect(min(x, target) - VIA // 2, y + shift - STUB // 2,
                                            max(x, target) + VIA // 2, y + shift + STUB // 2))
            if port != RING_PORT or not any(too_close(stub, other, METAL3_SPACE) for other in wires):
                break
        else:
            raise LayoutError(f"{item.instance.name}.{port}: no free height along the ring for its stub")
        x, y = access(drawing, item, port, shift)
        if net in tank and (x > 0) != (target > 0):
            raise LayoutError(f"{item.instance.name}.{port}: on {net}, but on the far side of the axis from its bus")
        wires.append(stub)
        drawing.paint("metal3", stub.rect.x1, stub.rect.y1, stub.rect.x2, stub.rect.y2)
        drawing.paint("via3", target - VIA // 2, y - VIA // 2, target + VIA // 2, y + VIA // 2)
        spans[net].append(y)

        # A column cell's port with a spine on each side gets the stub's mirror
        # image on its other spine, ending short of any bus, so that the tank
        # stubs on both sides run beside the same wires.
        if item in column and port in item.view.mirrors and net not in tank:
            mx, my = access(drawing, item, port, mirror=True)
            end = mx - (target - x)
            image = Wire(net, "metal3", Rect(min(mx, end) - VIA // 2, my - STUB // 2, max(mx, end) + VIA // 2,
                                             my + STUB // 2))
            wires.append(image)
            drawing.paint("metal3", image.rect.x1, image.rect.y1, image.rect.x2, image.rect.y2)
            if net == channel[1]:
                drawing.paint("via3", end - VIA // 2, my - VIA // 2, end + VIA // 2, my + VIA // 2)
                images.append(my)
    check_spacing(wires, "metal3", METAL3_SPACE)

    # The block's ring round every cell and bus
    cells = column_box
    for item in placed:
        cells = cells.union(item.box)
    cells = cells.union(Rect(min(bus_x.values()) - BUS // 2, cells.y1, image_x + BUS // 2, cells.y2))
    inner = Rect(cells.x1 - RING_GAP, cells.y1 - RING_GAP, cells.x2 + RING_GAP, cells.y2 + RING_GAP)
    outer = draw_ring(drawing, "p", inner.x1, inner.y1, inner.x2, inner.y2)
    bottom_tie, top_tie = outer.y1 + RING_TAP // 2, outer.y2 - RING_TAP // 2

    # Buses; the two tank buses span the same height so that both nodes see the same wire
    tank_span = (min(y for net in tank for y in spans[net]), max(y for net in tank for y in spans[net]))
    boxes, metal4 = {}, []
    for net, x in bus_x.items():
        if not spans[net]:
            raise LayoutError(f"{net}: no port of any instance is on it")
        low, high = (tank_span if net in tank else (min(spans[net]), max(spans[net])))
        low, high = low - VIA // 2, high + VIA // 2
        if net == ground:
            low, high = outer.y1, top_tie + LANDING // 2
        elif net in ports:
            if net in top_ports:
                high = outer.y2
            else:
                low = outer.y1
        drawing.paint("metal4", x - BUS // 2, low, x + BUS // 2, high)
        metal4.append(Wire(net, "metal4", Rect(x - BUS // 2, low, x + BUS // 2, high)))
        if net in ports:
            edge = high - BUS if net in top_ports else low
            boxes[net] = Rect(x - BUS // 2, edge, x + BUS // 2, edge + BUS)
        else:
            middle = (low + high) // 2 // 2 * 2
            boxes[net] = Rect(x - BUS // 2, middle - BUS // 2, x + BUS // 2, middle + BUS // 2)

    # Ground on the ring at both ends, and its mirror image beside tank_n
    # from the top of the ring down past the tank buses
    tie_to_ring(drawing, bus_x[ground], bottom_tie)
    tie_to_ring(drawing, bus_x[ground], top_tie)
    strap = Rect(shield_x - BUS // 2, tank_span[0] - VIA // 2, shield_x + BUS // 2, top_tie + LANDING // 2)
    drawing.paint("metal4", strap.x1, strap.y1, strap.x2, strap.y2)
    metal4.append(Wire(ground, "metal4", strap))
    tie_to_ring(drawing, shield_x, top_tie)

    # The channel's second bus mirrors beside the strap over the tank span
    # where image stubs of its net feed it, so that neither tank bus sees more
    # of it through the ground between them.
    if images:
        second = channel[1]
        low = min(tank_span[0], min(images)) - VIA // 2
        image = Rect(image_x - BUS // 2, low, image_x + BUS // 2, max(spans[second]) + VIA // 2)
        drawing.paint("metal4", image.x1, image.y1, image.x2, image.y2)
        metal4.append(Wire(second, "metal4", image))
    check_spacing(metal4, "metal4", METAL4_SPACE)

    for index, net in enumerate(ports, start=1):
        drawing.label(net, "metal4", boxes[net], index)
    for net in floorplan["inner_labels"]:
        if net not in boxes or net in ports:
            raise LayoutError(f"floorplan: inner net {net!r} has no bus of its own")
        rect = boxes[net]
        drawing.lines.append(f"box values {rect.x1} {rect.y1} {rect.x2} {rect.y2}\nlabel {net} c metal4")
    return drawing.tcl(), placed, outer


def label_y(item, port):
    label = item.label(port)
    return (label.rect.y1 + label.rect.y2) // 2


SIDES = ("left", "right")
ALIGNS = ("top", "bottom")
FLOORPLAN_KEYS = {"column": list, "beside": list, "channel": list, "axis": list,
                  "top": list, "ground": str, "inner_labels": list}


def read_floorplan(path):
    data = params.read_toml(path)
    floorplan = data.get("layout")
    if not isinstance(floorplan, dict):
        raise LayoutError(f"{path}: no [layout] table")
    for key, kind in FLOORPLAN_KEYS.items():
        if not isinstance(floorplan.get(key), kind):
            raise LayoutError(f"{path}: layout.{key} must be a {kind.__name__}")
    unknown = sorted(set(floorplan) - set(FLOORPLAN_KEYS))
    if unknown:
        raise LayoutError(f"{path}: unknown layout field(s) {', '.join(unknown)}")
    for entry in floorplan["column"]:
        if not (isinstance(entry, list) and len(entry) == 2 and entry[1] in ORIENTATIONS):
            raise LayoutError(f"{path}: layout.column: expected [cell, orientation] with an orientation of "
                              f"{sorted(ORIENTATIONS)}, got {entry!r}")
    for entry in floorplan["beside"]:
        if not (isinstance(entry, list) and len(entry) == 4 and entry[1] in ORIENTATIONS and entry[2] in SIDES
                and entry[3] in ALIGNS):
            raise LayoutError(f"{path}: layout.beside: expected [cell, orientation, side, align] with a side of "
                              f"{SIDES} and an align of {ALIGNS}, got {entry!r}")
    if len(floorplan["axis"]) != 2:
        raise LayoutError(f"{path}: layout.axis: expected the two tank nets")
    if not floorplan["channel"]:
        raise LayoutError(f"{path}: layout.channel: expected the buses left of the tank, ground first")
    return data["name"], floorplan


def build(block_params, netlist, magdir, gdsdir):
    name, floorplan = read_floorplan(block_params)
    ports, instances = read_block(Path(netlist).read_text(), name)
    views = {instance.cell: cell_view(instance.cell, magdir) for instance in instances}
    body, _, _ = draw_block(name, ports, instances, views, floorplan)

    magdir, gdsdir = Path(magdir), Path(gdsdir)
    gdsdir.mkdir(parents=True, exist_ok=True)
    (magdir / f"{name}.mag").unlink(missing_ok=True)
    gds = (gdsdir / f"{name}.gds").resolve()
    script = f"""
drc off
snap internal
load {name} -silent
{body}
select top cell
save {name}
gds write {gds}
puts "PISTIL DONE"
"""
    run_magic(script, magdir)
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.block_layout",
                                     description="Place and route a block from its primitive cells.")
    parser.add_argument("block", type=Path, help="block sizing and floorplan (TOML)")
    parser.add_argument("netlist", type=Path, help="the block schematic (SPICE)")
    parser.add_argument("magdir", type=Path, help="folder of the primitive cells")
    parser.add_argument("gdsdir", type=Path)
    arguments = parser.parse_args(argv)
    try:
        gds = build(arguments.block, arguments.netlist, arguments.magdir, arguments.gdsdir)
    except (LayoutError, params.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
