import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pistil import params
from pistil.netlist import NetlistError, logical_lines, one, subcircuits, terminals
from pistil.layout import RING_TAP, WIRE, Drawing, Rect, draw_ring, read_mag, run_magic

# Routing, in internal units of 0.005 um
STUB = 80           # met3 from a port to its bus
VIA = 80            # via2 and via3 squares
BUS = 120           # met4 bus width
BUS_PITCH = 240
METAL3_SPACE = 60
LANDING = 100       # met3 where a stack lands alone, for its least area
CELL_GAP = 800      # between neighbouring cells of a column
CHANNEL_MARGIN = 400    # between a column and the nearest bus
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
            view.labels[text] = Label(layer, Rect(int(x1), int(y1), int(x2), int(y2)))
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

    def label(self, port):
        label = self.view.labels.get(port)
        if label is None:
            raise LayoutError(f"{self.instance.name}: cell {self.view.name} has no label {port}")
        return Label(label.layer, transform(label.rect, self.orientation, self.x, self.y))


def stack(column, left_edge, top=0):
    """Cells from the top down, each with its left edge against the channel."""
    placed = []
    for instance, view, orientation in column:
        shape = transform(view.bbox, orientation, 0, 0)
        y = top - shape.y2
        placed.append(Placed(instance, view, orientation, left_edge - shape.x1, y))
        top = y + shape.y1 - CELL_GAP
    return placed


@dataclass
class Wire:
    net: str
    layer: str
    rect: Rect


def access(drawing, placed, port):
    """Bring a port up to met3 at its label and return the point where the stub starts."""
    label = placed.label(port)
    rect = label.rect
    x, y = (rect.x1 + rect.x2) // 2, (rect.y1 + rect.y2) // 2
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


def check_spacing(wires, layer, space):
    same = [wire for wire in wires if wire.layer == layer]
    for index, first in enumerate(same):
        for second in same[index + 1:]:
            if first.net == second.net:
                continue
            a, b = first.rect, second.rect
            if a.x1 - space < b.x2 and b.x1 - space < a.x2 and a.y1 - space < b.y2 and b.y1 - space < a.y2:
                raise LayoutError(f"{layer}: {first.net} at {a} comes within {space} units of {second.net} at {b}")


def draw_block(name, ports, instances, views, floorplan):
    by_cell = {instance.cell: instance for instance in instances}
    listed = [cell for cell, _ in floorplan["column"]]
    if sorted(listed) != sorted(by_cell):
        raise LayoutError(f"floorplan: columns list {sorted(listed)}, the schematic has {sorted(by_cell)}")
    channel = floorplan["channel"]
    nets = {net for instance in instances for net in instance.nets.values()}
    if sorted(channel) != sorted(nets):
        raise LayoutError(f"floorplan: channel lists {sorted(channel)}, the schematic's nets are {sorted(nets)}")

    # Buses from left to right about x = 0, the tank axis
    width = (len(channel) - 1) * BUS_PITCH
    axis = channel.index(floorplan["axis"][0]) * BUS_PITCH + BUS_PITCH // 2
    bus_x = {net: index * BUS_PITCH - axis for index, net in enumerate(channel)}
    left_edge = width - axis + BUS // 2 + CHANNEL_MARGIN

    drawing = Drawing()
    placed = stack([(by_cell[cell], views[cell], orientation) for cell, orientation in floorplan["column"]],
                   left_edge)
    for item in placed:
        drawing.lines.append(f"box values {item.x} {item.y} {item.x} {item.y}\n"
                             f"getcell {item.view.name} {item.orientation} child 0 0\n"
                             f"identify {item.instance.name}")

    # Stubs from every port to its bus
    wires, spans = [], {net: [] for net in channel}
    for item in placed:
        for port, net in item.instance.nets.items():
            label = item.label(port)
            if label.layer == "metal3":
                wires.append(Wire(net, "metal3", label.rect))
            x, y = access(drawing, item, port)
            target = bus_x[net]
            stub = Rect(min(x, target) - VIA // 2, y - STUB // 2, max(x, target) + VIA // 2, y + STUB // 2)
            wires.append(Wire(net, "metal3", stub))
            drawing.paint("metal3", stub.x1, stub.y1, stub.x2, stub.y2)
            drawing.paint("via3", target - VIA // 2, y - VIA // 2, target + VIA // 2, y + VIA // 2)
            spans[net].append(y)
    check_spacing(wires, "metal3", METAL3_SPACE)

    # The block's ring round every cell and the channel
    cells = placed[0].box
    for item in placed[1:]:
        cells = cells.union(item.box)
    cells = cells.union(Rect(min(bus_x.values()) - BUS // 2, cells.y1, max(bus_x.values()) + BUS // 2, cells.y2))
    inner = Rect(cells.x1 - RING_GAP, cells.y1 - RING_GAP, cells.x2 + RING_GAP, cells.y2 + RING_GAP)
    outer = draw_ring(drawing, "p", inner.x1, inner.y1, inner.x2, inner.y2)

    # Buses; the two tank buses span the same height so that both nodes see the same wire
    top_ports = set(floorplan["top"])
    tank = floorplan["axis"]
    tank_span = (min(y for net in tank for y in spans[net]), max(y for net in tank for y in spans[net]))
    boxes = {}
    for net, x in bus_x.items():
        if not spans[net]:
            raise LayoutError(f"{net}: no port of any instance is on it")
        low, high = (tank_span if net in tank else (min(spans[net]), max(spans[net])))
        low, high = low - VIA // 2, high + VIA // 2
        if net in ports:
            if net in top_ports:
                high = outer.y2
            else:
                low = outer.y1
        drawing.paint("metal4", x - BUS // 2, low, x + BUS // 2, high)
        if net in ports:
            edge = high - BUS if net in top_ports else low
            boxes[net] = Rect(x - BUS // 2, edge, x + BUS // 2, edge + BUS)
        else:
            middle = (low + high) // 2 // 2 * 2
            boxes[net] = Rect(x - BUS // 2, middle - BUS // 2, x + BUS // 2, middle + BUS // 2)

    # avss down onto the ring
    ground = floorplan["ground"]
    if ground not in ports or ground in top_ports:
        raise LayoutError(f"floorplan: ground {ground!r} must be a port brought to the bottom edge")
    x, y = bus_x[ground], outer.y1 + RING_TAP // 2
    half = VIA // 2
    drawing.paint("metal3", x - LANDING // 2, y - LANDING // 2, x + LANDING // 2, y + LANDING // 2)
    for layer in ("via3", "via2", "metal2"):
        drawing.paint(layer, x - half, y - half, x + half, y + half)
    drawing.paint("via1", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)

    for index, net in enumerate(ports, start=1):
        drawing.label(net, "metal4", boxes[net], index)
    for net in floorplan["inner_labels"]:
        if net not in boxes or net in ports:
            raise LayoutError(f"floorplan: inner net {net!r} has no bus of its own")
        rect = boxes[net]
        drawing.lines.append(f"box values {rect.x1} {rect.y1} {rect.x2} {rect.y2}\nlabel {net} c metal4")
    return drawing.tcl(), placed, outer


FLOORPLAN_KEYS = {"column": list, "channel": list, "axis": list,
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
            raise LayoutError(f"layout.column: expected [cell, orientation] with an orientation of "
                              f"{sorted(ORIENTATIONS)}, got {entry!r}")
    if len(floorplan["axis"]) != 2:
        raise LayoutError("layout.axis: expected the two tank nets")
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
