import re
from dataclasses import dataclass
from pathlib import Path

from pistil import params as parameters
from pistil import placement
from pistil.drawing import RING_CLEARANCE, RING_TAP, WIRE, Drawing, Rect, bounds, draw_ring, gencell, read_mag

# Capacitor array, in internal units
UNIT_GAP = 300        # clear met3 between neighbouring units
CROSSING_GAP = 800    # the same across the centre lines, where the top plates cross
PLATE_WIRE = 100      # met4 of the top-plate crossing
BOTTOM_WIRE = 200     # met3 bridges between the core's bottom plates
STUB_WIRE = 200       # met3 from each dummy out to the ring
METAL4_SPACE = 60
VIA4 = 236            # smallest via4 contact, cut and met4 enclosure
METAL5_WIDTH = 320
METAL5_ENCLOSURE = 24
VIA2 = 80
LANDING = 160         # met2 pad under via2, over via1
VIA3 = 64

# Port pads, in one column left of the ring, in internal units
PAD = 200             # met3 square that the block's channel wires reach
PAD_CLEARANCE = 160   # from the ring's outer edge
PAD_PITCH = 400       # least distance between pad centres
ROUTE_WIRE = 80       # met2 and met3 from a resistor port out to its pad

# Resistor string, in internal units
SEGMENT_PITCH = 166   # the generator's own pitch for an nx array
LINK_WIRE = 60        # met1 links between segment heads
LINK_SPACE = 60


@dataclass
class Generated:
    name: str
    layers: dict


def touches(first, second):
    return first.x1 <= second.x2 and second.x1 <= first.x2 and first.y1 <= second.y2 and second.y1 <= first.y2


def generate(model, arguments, magdir):
    """Run the kit's generator for one device and return its cell name and layers."""
    name = gencell(model, arguments, magdir)
    return Generated(name=name, layers=read_mag(Path(magdir) / f"{name}.mag"))


def place(drawing, name, x, y, instance, flip=False):
    """Place a cell with its origin at (x, y), mirrored left to right when flip is set."""
    orientation = " h" if flip else ""
    drawing.lines.append(f"box values {x} {y} {x} {y}\ngetcell {name}{orientation} child 0 0\nidentify {instance}")


def contact(drawing, layer, x, y, size):
    half = size // 2
    drawing.paint(layer, x - half, y - half, x + half, y + half)


def ring_landing(drawing, x, y):
    """Stack from a met3 wire down to the met1 of the ring, centred on (x, y)."""
    half = LANDING // 2
    drawing.paint("metal2", x - half, y - half, x + half, y + half)
    contact(drawing, "via1", x, y, WIRE)
    contact(drawing, "via2", x, y, VIA2)


def pad_rect(outer, y, right=False):
    """Pad centred at height y in the column left of the ring, or right of it."""
    if right:
        x1 = outer.x2 + PAD_CLEARANCE
        return Rect(x1, y - PAD // 2, x1 + PAD, y + PAD // 2)
    x2 = outer.x1 - PAD_CLEARANCE
    return Rect(x2 - PAD, y - PAD // 2, x2, y + PAD // 2)


def stack_to_metal5(drawing, pad):
    """Met3 pad with a via3 and a via4 on it, up to a met5 landing."""
    drawing.paint("metal3", pad.x1, pad.y1, pad.x2, pad.y2)
    contact(drawing, "via3", pad.cx, (pad.y1 + pad.y2) // 2, VIA3)
    contact(drawing, "via4", pad.cx, (pad.y1 + pad.y2) // 2, VIA4)
    contact(drawing, "metal5", pad.cx, (pad.y1 + pad.y2) // 2, METAL5_WIDTH)


def label_ports(drawing, primitive, pads, outer):
    """Pads of every port but b, and b on the ring's left side clear of every pad."""
    for side in (False, True):
        column = sorted((rect.y1 + rect.y2) // 2 for _, rect in pads.values() if (rect.x1 > outer.x2) == side)
        if any(upper - lower < PAD_PITCH for lower, upper in zip(column, column[1:])):
            raise ValueError(f"{primitive.name}: port pads closer than {PAD_PITCH} apart at {column}")
    heights = sorted((rect.y1 + rect.y2) // 2 for _, rect in pads.values() if rect.x2 < outer.x1)

    # A wire that leaves b to the left must pass the pad column between pads.
    half = RING_TAP // 2
    candidates = [outer.y1 + half] + [height + PAD_PITCH for height in heights]
    free = [y for y in candidates
            if y + half <= outer.y2 and all(abs(y - height) >= PAD_PITCH for height in heights)]
    if not free:
        raise ValueError(f"{primitive.name}: no height on the ring's left side is clear of the pads at {heights}")
    boxes = dict(pads)
    boxes["b"] = ("metal1", Rect(outer.x1, free[0] - half, outer.x1 + RING_TAP, free[0] + half))
    for index, net in enumerate(primitive.ports, start=1):
        layer, rect = boxes[net]
        if net != "b":
            drawing.paint(layer, rect.x1, rect.y1, rect.x2, rect.y2)
        drawing.label(net, layer, rect, index)


@dataclass(frozen=True)
class Pad:
    layer: str
    rect: Rect       # internal units, in the cell's own coordinates


LABEL = re.compile(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$", re.MULTILINE)


def port_pads(primitive, magdir):
    """Pad of every port but b, from the labels of the saved cell: {net: Pad}, in port order."""
    path = Path(magdir) / f"{primitive.name}.mag"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no built cell")
    found = {}
    for layer, x1, y1, x2, y2, net in LABEL.findall(path.read_text()):
        found[net] = Pad(layer, Rect(int(x1), int(y1), int(x2), int(y2)))
    missing = [net for net in primitive.ports if net != "b" and net not in found]
    if missing:
        raise ValueError(f"{path}: no label for {', '.join(missing)}")
    return {net: found[net] for net in primitive.ports if net != "b"}


# CAPACITOR ARRAY

@dataclass
class CapacitorUnit:
    name: str
    bottom: Rect     # met3 plate
    top: Rect        # met4 over the plate contact
    strip: Rect      # met4 that the generator brings up from the bottom plate

    def flipped(self):
        def mirror(rect):
            return Rect(-rect.x2, rect.y1, -rect.x1, rect.y2)
        return CapacitorUnit(self.name, mirror(self.bottom), mirror(self.top), mirror(self.strip))

    def moved(self, x, y):
        def shift(rect):
            return Rect(rect.x1 + x, rect.y1 + y, rect.x2 + x, rect.y2 + y)
        return CapacitorUnit(self.name, shift(self.bottom), shift(self.top), shift(self.strip))


def capacitor_unit(primitive, magdir):
    model = parameters.DEVICES[primitive.device]["model"]
    generated = generate(model, f"w {primitive.w:g} l {primitive.l:g} nx 1 ny 1", magdir)
    layers = generated.layers
    contact_area = bounds(layers["mimcapcontact"])
    metal4 = layers["metal4"]
    top = bounds([contact_area] + [rect for rect in metal4 if touches(rect, contact_area)])
    strip = bounds([rect for rect in metal4 if rect.x1 >= top.x2])
    unit = CapacitorUnit(generated.name, bounds(layers["metal3"]), top, strip)
    if unit.strip.x1 < unit.top.x2:
        raise RuntimeError(f"{generated.name}: expected the bottom-plate met4 to the right of the top plate")
    return unit


def capacitor_core(rows, dummies):
    """Pattern letters of the 2 x 2 core of two cross-coupled capacitors."""
    core = [row[dummies:len(row) - dummies] for row in rows[dummies:len(rows) - dummies]]
    if len(core) != 2 or any(len(row) != 2 for row in core) or core[0][0] != core[1][1] \
            or core[0][1] != core[1][0] or core[0][0] == core[0][1]:
        raise ValueError(f"cap_array routing is drawn for one capacitor, or for two capacitors of two units each "
                         f"cross-coupled in a 2 x 2 core; the pattern is {rows}")
    return core


def tie_outward(drawing, plate, direction, neighbour, outer):
    """Met3 from a plate's edge to the facing edge of the neighbouring plate, or down onto the ring."""
    stub = STUB_WIRE // 2
    band = RING_TAP // 2
    if direction in ("up", "down"):
        x = plate.cx
        edge = plate.y2 if direction == "up" else plate.y1
        if neighbour:
            end = neighbour.y1 if direction == "up" else neighbour.y2
        else:
            end = outer.y2 - band if direction == "up" else outer.y1 + band
            ring_landing(drawing, x, end)
            end += VIA2 if direction == "up" else -VIA2
        drawing.paint("metal3", x - stub, edge, x + stub, end)
    else:
        y = (plate.y1 + plate.y2) // 2
        edge = plate.x2 if direction == "right" else plate.x1
        if neighbour:
            end = neighbour.x1 if direction == "right" else neighbour.x2
        else:
            end = outer.x2 - band if direction == "right" else outer.x1 + band
            ring_landing(drawing, end, y)
            end += VIA2 if direction == "right" else -VIA2
        drawing.paint("metal3", edge, y - stub, end, y + stub)


def place_units(drawing, unit, rows, gap_after, mirrored):
    """Every unit on a grid, its bottom plate at the grid slot; gap_after(index, count) spaces rows and columns.

    Units in the left half are mirrored when mirrored is set. Returns {(row, column): (letter, unit)}.
    """
    columns = len(rows[0])
    width = unit.bottom.x2 - unit.bottom.x1
    height = unit.bottom.y2 - unit.bottom.y1

    def edges(count, size):
        starts = [0]
        for index in range(1, count):
            starts.append(starts[-1] + size + gap_after(index, count))
        return starts

    lefts = edges(columns, width)
    bottoms = edges(len(rows), height)[::-1]
    placed = {}
    for row_index, labels in enumerate(rows):
        for column, letter in enumerate(labels):
            flip = mirrored and column < columns // 2
            shape = unit.flipped() if flip else unit
            left, bottom = lefts[column], bottoms[row_index]
            x, y = left - shape.bottom.x1, bottom - shape.bottom.y1
            place(drawing, unit.name, x, y, f"C{row_index}_{column}_{letter}", flip)
            placed[row_index, column] = (letter, shape.moved(x, y))
    return placed


def ring_round(drawing, primitive, placed):
    array = bounds([shape.bottom for _, shape in placed.values()])
    inner = Rect(array.x1 - RING_CLEARANCE, array.y1 - RING_CLEARANCE,
                 array.x2 + RING_CLEARANCE, array.y2 + RING_CLEARANCE)
    return draw_ring(drawing, primitive.ring, inner.x1, inner.y1, inner.x2, inner.y2)


def tie_dummies(drawing, placed, rows, outer):
    """Each dummy's top plate to its bottom plate, then outward to the next dummy or the ring."""
    columns = len(rows[0])
    half = PLATE_WIRE // 2
    steps = {"up": (-1, 0), "down": (1, 0), "left": (0, -1), "right": (0, 1)}
    for (row_index, column), (letter, shape) in placed.items():
        if letter != placement.DUMMY:
            continue
        middle = (shape.top.y1 + shape.top.y2) // 2
        far = shape.strip.x2 if shape.strip.x1 > shape.top.x2 else shape.strip.x1
        drawing.paint("metal4", shape.top.cx, middle - half, far, middle + half)

        depth = {"up": row_index, "down": len(rows) - 1 - row_index, "left": column, "right": columns - 1 - column}
        direction = min(steps, key=lambda side: depth[side])
        neighbour = placed.get((row_index + steps[direction][0], column + steps[direction][1]))
        tie_outward(drawing, shape.bottom, direction, neighbour[1].bottom if neighbour else None, outer)


def draw_capacitors(primitive, magdir):
    unit = capacitor_unit(primitive, magdir)
    if len(primitive.units) == 1:
        return draw_single_capacitor(primitive, unit)
    return draw_cross_coupled(primitive, unit)


def draw_cross_coupled(primitive, unit):
    drawing = Drawing()
    rows = placement.rows_for(primitive)
    dummies = primitive.dummies
    core = capacitor_core(rows, dummies)

    # Units on a grid, the left half mirrored so that every top plate faces
    # the array's vertical centre line.
    placed = place_units(drawing, unit, rows, lambda index, count: CROSSING_GAP if index == count // 2 else UNIT_GAP,
                         mirrored=True)

    first = dummies
    upper_left = placed[first, first][1]
    upper_right = placed[first, first + 1][1]
    lower_left = placed[first + 1, first][1]
    lower_right = placed[first + 1, first + 1][1]
    nets = {letter: f"top{index + 1}" for index, letter in enumerate(primitive.counts)}

    # Top plates cross at the centre of the core
    centre_x = (upper_left.top.x2 + upper_right.top.x1) // 2
    centre_y = (upper_left.top.y1 + lower_left.top.y2) // 2
    reach_x = centre_x - upper_left.top.x2
    reach_y = upper_left.top.y1 - centre_y
    half = PLATE_WIRE // 2
    if min(reach_x, reach_y) - VIA4 // 2 < METAL4_SPACE:
        raise ValueError("cap_array: the centre gap is too small for the top-plate crossing")

    def at(x1, y1, x2, y2):
        return Rect(centre_x + x1, centre_y + y1, centre_x + x2, centre_y + y2)

    # The diagonal through the upper-left plate runs on met4 alone.
    across = [
        at(-reach_x - PLATE_WIRE, -half, reach_x + PLATE_WIRE, half),
        at(-reach_x - PLATE_WIRE, -half, -reach_x, reach_y + PLATE_WIRE),
        at(reach_x, -reach_y - PLATE_WIRE, reach_x + PLATE_WIRE, half),
    ]
    for rect in across:
        drawing.paint("metal4", rect.x1, rect.y1, rect.x2, rect.y2)

    # The other diagonal is the same turned a quarter, and hops over on met5.
    hop = half + METAL4_SPACE + VIA4 // 2
    down = [
        at(-half, hop - VIA4 // 2, half, reach_y + PLATE_WIRE),
        at(-half, -reach_y - PLATE_WIRE, half, -hop + VIA4 // 2),
        at(-half, reach_y, reach_x + PLATE_WIRE, reach_y + PLATE_WIRE),
        at(-reach_x - PLATE_WIRE, -reach_y - PLATE_WIRE, half, -reach_y),
    ]
    for rect in down:
        drawing.paint("metal4", rect.x1, rect.y1, rect.x2, rect.y2)
    for sign in (1, -1):
        contact(drawing, "via4", centre_x, centre_y + sign * hop, VIA4)
    bridge = hop + VIA4 // 2 + METAL5_ENCLOSURE
    drawing.paint("metal5", centre_x - METAL5_WIDTH // 2, centre_y - bridge,
                  centre_x + METAL5_WIDTH // 2, centre_y + bridge)

    # Bottom plates of the core joined round its edge, clear of the crossing
    bridges = [
        Rect(upper_left.bottom.x2, upper_left.bottom.y2 - BOTTOM_WIRE, upper_right.bottom.x1, upper_left.bottom.y2),
        Rect(lower_left.bottom.x2, lower_left.bottom.y1, lower_right.bottom.x1, lower_left.bottom.y1 + BOTTOM_WIRE),
        Rect(upper_left.bottom.x1, lower_left.bottom.y2, upper_left.bottom.x1 + BOTTOM_WIRE, upper_left.bottom.y1),
        Rect(upper_right.bottom.x2 - BOTTOM_WIRE, lower_right.bottom.y2, upper_right.bottom.x2,
             upper_right.bottom.y1),
    ]
    for rect in bridges:
        drawing.paint("metal3", rect.x1, rect.y1, rect.x2, rect.y2)

    outer = ring_round(drawing, primitive, placed)
    tie_dummies(drawing, placed, rows, outer)

    # PADS
    # The two top plates leave from the two left-hand units of the core, which
    # mirror each other about the core's horizontal centre line, and so does
    # everything of the bottom net. Each climbs on a via4 at its plate's centre
    # and runs left on met5 over the units and the ring to a via4 and via3
    # stack on its pad. The bottom net leaves on met3 from the left bridge,
    # along that centre line between the two dummies. A top plate listed on
    # the right leaves instead from the upper-right unit, the mirror image of
    # the upper-left one about the vertical centre line.
    second = nets[core[0][1]]
    if primitive.right and list(primitive.right) != [second]:
        raise ValueError(f"{primitive.name}: only {second}, the upper-right unit's plate, can leave on the right")
    exits = [(upper_left, core[0][0], False)]
    exits.append((upper_right, core[0][1], True) if primitive.right else (lower_left, core[1][0], False))
    pads = {}
    for shape, letter, right in exits:
        y = (shape.top.y1 + shape.top.y2) // 2
        pad = pad_rect(outer, y, right)
        stack_to_metal5(drawing, pad)
        contact(drawing, "via4", shape.top.cx, y, VIA4)
        drawing.paint("metal5", min(pad.cx, shape.top.cx) - METAL5_WIDTH // 2, y - METAL5_WIDTH // 2,
                      max(pad.cx, shape.top.cx) + METAL5_WIDTH // 2, y + METAL5_WIDTH // 2)
        pads[nets[letter]] = ("metal3", pad)

    pad = pad_rect(outer, centre_y)
    drawing.paint("metal3", pad.x1, centre_y - PAD // 2, bridges[2].x2, centre_y + PAD // 2)
    pads["bottom"] = ("metal3", pad)
    if primitive.right:
        # The bottom net's run and pad mirrored on the right, unlabelled, so
        # that each top plate's pad lies beside the same bottom wiring.
        image = pad_rect(outer, centre_y, right=True)
        drawing.paint("metal3", bridges[3].x1, centre_y - PAD // 2, image.x2, centre_y + PAD // 2)

    label_ports(drawing, primitive, pads, outer)
    return drawing.tcl()


def draw_single_capacitor(primitive, unit):
    """One capacitor over rows x columns: top plates joined on met4, bottom plates on met3."""
    drawing = Drawing()
    rows = placement.rows_for(primitive)
    dummies = primitive.dummies
    placed = place_units(drawing, unit, rows, lambda index, count: UNIT_GAP, mirrored=False)
    core_rows = range(dummies, len(rows) - dummies)
    core_columns = range(dummies, len(rows[0]) - dummies)
    if any(placed[row, column][0] == placement.DUMMY for row in core_rows for column in core_columns):
        raise ValueError(f"cap_array: a dummy inside the core of {rows}")
    half = PLATE_WIRE // 2

    def shape(row, column):
        return placed[row, column][1]

    first_row, last_row = core_rows[0], core_rows[-1]
    first_column, last_column = core_columns[0], core_columns[-1]

    # Top plates: a met4 bus in the gap above the core, a met4 link down each
    # column over the plates. The generator's bottom-plate strips stop short
    # of the plate edges, so the gaps between rows are clear on met4.
    bus_y = shape(first_row, first_column).bottom.y2 + UNIT_GAP // 2
    for column in core_columns:
        top = shape(first_row, column).top
        lowest = shape(last_row, column).top
        drawing.paint("metal4", top.cx - BOTTOM_WIRE // 2, lowest.y1, top.cx + BOTTOM_WIRE // 2, bus_y + half)

    # Bottom plates: met3 bridges between neighbours along each row, and
    # between rows at the plates' far side from the top-plate links.
    for row in core_rows:
        for column in core_columns[:-1]:
            left, right = shape(row, column).bottom, shape(row, column + 1).bottom
            middle = (left.y1 + left.y2) // 2
            drawing.paint("metal3", left.x2, middle - BOTTOM_WIRE // 2, right.x1, middle + BOTTOM_WIRE // 2)
    for row in core_rows[:-1]:
        for column in core_columns:
            upper, lower = shape(row, column).bottom, shape(row + 1, column).bottom
            drawing.paint("metal3", upper.x2 - BOTTOM_WIRE, lower.y2, upper.x2, upper.y1)

    outer = ring_round(drawing, primitive, placed)
    tie_dummies(drawing, placed, rows, outer)

    # PADS
    # The top bus runs on left over the dummies and the ring to a via3 on its
    # pad. The bottom net drops from the lower-left plate into the gap below
    # the core and runs left on met3 in the middle of that gap.
    pads = {}
    pad = pad_rect(outer, bus_y)
    drawing.paint("metal4", pad.cx - half, bus_y - half, shape(first_row, last_column).top.cx, bus_y + half)
    contact(drawing, "via3", pad.cx, bus_y, VIA3)
    pads["top1"] = ("metal3", pad)

    corner = shape(last_row, first_column).bottom
    bottom_y = corner.y1 - UNIT_GAP // 2
    pad = pad_rect(outer, bottom_y)
    drawing.paint("metal3", corner.x1, bottom_y - half, corner.x1 + BOTTOM_WIRE, corner.y1)
    drawing.paint("metal3", pad.cx, bottom_y - half, corner.x1 + BOTTOM_WIRE, bottom_y + half)
    pads["bottom"] = ("metal3", pad)

    label_ports(drawing, primitive, pads, outer)
    return drawing.tcl()


# RESISTOR STRING

@dataclass
class Segment:
    name: str
    top: Rect        # met1 head at the upper end
    bottom: Rect     # met1 head at the lower end
    body: Rect       # poly between and including the contacts


def resistor_segment(primitive, magdir):
    model = parameters.DEVICES[primitive.device]["model"]
    generated = generate(model, f"w {parameters.DEVICES[primitive.device]['wmin']:g} l {primitive.l:g} "
                                f"nx 1 guard 0 full_metal 1", magdir)
    layers = generated.layers
    metal = layers["metal1"]
    top = bounds([rect for rect in metal if rect.y1 > 0])
    bottom = bounds([rect for rect in metal if rect.y2 < 0])
    body = bounds(layers["xpolycontact"] + layers.get("xpolyres", []))
    return Segment(generated.name, top, bottom, body)


def string_links(primitive, row):
    """Met1 links of each string as (first column, second column, end), ends 'top' or 'bottom'.

    Each string starts at the lower head of its first segment and turns at
    the upper and lower heads in turn.
    """
    links, ends = [], {}
    for index in range(primitive.strings):
        letter = placement.group_letter(index)
        columns = [column for column, label in enumerate(row) if label == letter]
        ends[letter] = (columns[0], columns[-1], "bottom" if len(columns) % 2 == 0 else "top")
        for order, (first, second) in enumerate(zip(columns, columns[1:])):
            links.append((letter, first, second, "top" if order % 2 == 0 else "bottom"))
    return links, ends


def draw_resistors(primitive, magdir):
    drawing = Drawing()
    segment = resistor_segment(primitive, magdir)
    rows = placement.rows_for(primitive)
    if len(rows) != 1:
        raise ValueError(f"res_string is drawn in one row; the pattern has {len(rows)}")
    row = rows[0]
    links, ends = string_links(primitive, row)
    half = LINK_WIRE // 2

    # One track at each end, so no two long links there may overlap, nor may a long link pass a port leg.
    for side in ("top", "bottom"):
        spans = sorted((first, second) for _, first, second, end in links if end == side and second - first > 1)
        legs = [column for first, last, end in ends.values()
                for column, leg_side in ((first, "bottom"), (last, end)) if leg_side == side]
        for (_, reach), (start, _) in zip(spans, spans[1:]):
            if start <= reach:
                raise ValueError(f"res_string: links of the pattern {row} overlap at the {side} ends")
        if any(first < leg < second for first, second in spans for leg in legs):
            raise ValueError(f"res_string: a link of the pattern {row} passes a port at the {side} ends")

    for column, letter in enumerate(row):
        place(drawing, segment.name, column * SEGMENT_PITCH, 0, f"R0_{column}_{letter}")

    def head(column, end):
        rect = segment.top if end == "top" else segment.bottom
        x = column * SEGMENT_PITCH
        return Rect(rect.x1 + x, rect.y1, rect.x2 + x, rect.y2)

    # Links between neighbours run at head level, longer ones on a track beyond the heads.
    track = {"top": segment.top.y2 + LINK_SPACE, "bottom": segment.bottom.y1 - LINK_SPACE - LINK_WIRE}
    for letter, first, second, end in links:
        left, right = head(first, end), head(second, end)
        if second - first == 1:
            middle = (left.y1 + left.y2) // 2
            drawing.paint("metal1", left.x1, middle - half, right.x2, middle + half)
            continue
        for rect in (left, right):
            x = (rect.x1 + rect.x2) // 2
            far = track[end] + LINK_WIRE if end == "top" else track[end]
            near = rect.y1 if end == "top" else rect.y2
            drawing.paint("metal1", x - half, near, x + half, far)
        drawing.paint("metal1", (left.x1 + left.x2) // 2 - half, track[end],
                      (right.x1 + right.x2) // 2 + half, track[end] + LINK_WIRE)

    # Port legs, as long as a link's legs. A string whose p end leaves on the
    # right runs from its last segment, so that its p end mirrors the first
    # string's about the row's centre.
    heads = {}
    for index in range(primitive.strings):
        letter = placement.group_letter(index)
        first, last, end = ends[letter]
        ends_of = ((f"r{index + 1}p", first, "bottom"), (f"r{index + 1}n", last, end))
        if f"r{index + 1}p" in primitive.right:
            ends_of = ((f"r{index + 1}p", last, end), (f"r{index + 1}n", first, "bottom"))
        for net, column, side in ends_of:
            rect = head(column, side)
            x = (rect.x1 + rect.x2) // 2
            if side == "top":
                leg = Rect(x - half, rect.y1, x + half, track["top"] + LINK_WIRE)
            else:
                leg = Rect(x - half, track["bottom"], x + half, rect.y2)
            drawing.paint("metal1", leg.x1, leg.y1, leg.x2, leg.y2)
            heads[net] = (column, side, rect)
    for net in primitive.right:
        if heads[net][0] < len(row) / 2:
            raise ValueError(f"{primitive.name}: {net} ends in the left half of {row}, so it cannot leave on the right")

    # Ring, with each dummy's heads run out to it
    inner = Rect(segment.body.x1 - RING_CLEARANCE, track["bottom"] - RING_CLEARANCE,
                 (len(row) - 1) * SEGMENT_PITCH + segment.body.x2 + RING_CLEARANCE,
                 track["top"] + LINK_WIRE + RING_CLEARANCE)
    outer = draw_ring(drawing, primitive.ring, inner.x1, inner.y1, inner.x2, inner.y2)
    for column, letter in enumerate(row):
        if letter != placement.DUMMY:
            continue
        x = column * SEGMENT_PITCH + (segment.top.x1 + segment.top.x2) // 2
        drawing.paint("metal1", x - half, segment.top.y1, x + half, inner.y2 + RING_TAP // 2)
        drawing.paint("metal1", x - half, inner.y1 - RING_TAP // 2, x + half, segment.bottom.y2)

    pads = {}
    for net, height in pad_heights(primitive, heads, segment).items():
        column, side, rect = heads[net]
        pads[net] = ("metal3", route_to_pad(drawing, rect, height, outer, net in primitive.right))
    label_ports(drawing, primitive, pads, outer)
    return drawing.tcl()


def pad_heights(primitive, heads, segment):
    """Height of each port's pad: lower-end ports above the lower heads, upper-end ports below the upper heads.

    Heights climb from the left edge inwards for pads on the left, then from
    the right edge inwards for pads on the right, and fall in the same order
    at the upper end, so no port's met3 crosses another port's met2 and no
    two pads share a height.
    """
    def order(item):
        column, net = item
        return (net in primitive.right, -column if net in primitive.right else column)

    heights = {}
    lower = sorted(((column, net) for net, (column, side, _) in heads.items() if side == "bottom"), key=order)
    upper = sorted(((column, net) for net, (column, side, _) in heads.items() if side == "top"), key=order)
    for rank, (_, net) in enumerate(lower, start=1):
        heights[net] = segment.bottom.y2 + rank * PAD_PITCH
    for rank, (_, net) in enumerate(upper, start=1):
        heights[net] = segment.top.y1 - rank * PAD_PITCH
    if lower and upper and heights[lower[-1][1]] + PAD_PITCH > heights[upper[-1][1]]:
        raise ValueError(f"{primitive.name}: segments of {primitive.l:g} um are too short for "
                         f"{len(heads)} port pads {PAD_PITCH} apart")
    return heights


def route_to_pad(drawing, head, height, outer, right=False):
    """Via1 on a port's head, met2 along its segment to the given height, met3 out to the pad."""
    x = (head.x1 + head.x2) // 2
    y = (head.y1 + head.y2) // 2
    half = ROUTE_WIRE // 2
    contact(drawing, "via1", x, y, WIRE)
    drawing.paint("metal2", x - WIRE // 2, y, x + WIRE // 2, height)
    contact(drawing, "via2", x, height, VIA2)
    pad = pad_rect(outer, height, right)
    drawing.paint("metal3", min(pad.cx, x - half), height - half, max(pad.cx, x + half), height + half)
    return pad


def primitive_script(primitive, magdir):
    if primitive.kind == "cap_array":
        return draw_capacitors(primitive, magdir)
    if primitive.kind == "res_string":
        return draw_resistors(primitive, magdir)
    raise ValueError(f"{primitive.name}: {primitive.kind} is not a passive kind")
