from dataclasses import dataclass
from functools import reduce
from pathlib import Path

from pistil import params as parameters
from pistil import placement
from pistil.layout import RING_CLEARANCE, RING_TAP, WIRE, Drawing, Rect, draw_ring, gencell, read_mag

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

# Resistor string, in internal units
SEGMENT_PITCH = 166   # the generator's own pitch for an nx array
LINK_WIRE = 60        # met1 links between segment heads
LINK_SPACE = 60


@dataclass
class Generated:
    name: str
    layers: dict


def bounds(rects):
    return reduce(Rect.union, rects)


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


def label_ports(drawing, primitive, boxes):
    for index, net in enumerate(primitive.ports, start=1):
        layer, rect = boxes[net]
        drawing.label(net, layer, rect, index)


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
    """Pattern letters of the 2 x 2 core, which is the one arrangement routed here."""
    core = [row[dummies:-dummies] for row in rows[dummies:-dummies]]
    if len(core) != 2 or any(len(row) != 2 for row in core) or core[0][0] != core[1][1] \
            or core[0][1] != core[1][0] or core[0][0] == core[0][1]:
        raise ValueError(f"cap_array routing is drawn for two capacitors of two units each, "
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


def draw_capacitors(primitive, magdir):
    drawing = Drawing()
    unit = capacitor_unit(primitive, magdir)
    rows = placement.rows_for(primitive)
    dummies = primitive.dummies
    core = capacitor_core(rows, dummies)
    columns = len(rows[0])
    width = unit.bottom.x2 - unit.bottom.x1
    height = unit.bottom.y2 - unit.bottom.y1

    # Units on a grid, the left half mirrored so that every top plate faces
    # the array's vertical centre line.
    def edges(count, size):
        starts = [0]
        for index in range(1, count):
            starts.append(starts[-1] + size + (CROSSING_GAP if index == count // 2 else UNIT_GAP))
        return starts

    lefts = edges(columns, width)
    bottoms = edges(len(rows), height)[::-1]
    placed = {}
    for row_index, labels in enumerate(rows):
        for column, letter in enumerate(labels):
            flip = column < columns // 2
            shape = unit.flipped() if flip else unit
            left, bottom = lefts[column], bottoms[row_index]
            x, y = left - shape.bottom.x1, bottom - shape.bottom.y1
            place(drawing, unit.name, x, y, f"C{row_index}_{column}_{letter}", flip)
            placed[row_index, column] = (letter, shape.moved(x, y))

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

    # Ring round the array
    array = bounds([shape.bottom for _, shape in placed.values()])
    inner = Rect(array.x1 - RING_CLEARANCE, array.y1 - RING_CLEARANCE,
                 array.x2 + RING_CLEARANCE, array.y2 + RING_CLEARANCE)
    outer = draw_ring(drawing, primitive.ring, inner.x1, inner.y1, inner.x2, inner.y2)

    # Dummies: top plate to bottom plate, then outward to the next dummy or the ring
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

    corner = Rect(outer.x1, outer.y1, outer.x1 + RING_TAP, outer.y1 + RING_TAP)
    boxes = {
        nets[core[0][0]]: ("metal4", across[1]),
        nets[core[0][1]]: ("metal4", down[2]),
        "bottom": ("metal3", bridges[0]),
        "b": ("metal1", corner),
    }
    label_ports(drawing, primitive, boxes)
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

    # Port legs, as long as a link's legs
    boxes = {}
    for index in range(primitive.strings):
        letter = placement.group_letter(index)
        first, last, end = ends[letter]
        for net, column, side in ((f"r{index + 1}p", first, "bottom"), (f"r{index + 1}n", last, end)):
            rect = head(column, side)
            x = (rect.x1 + rect.x2) // 2
            if side == "top":
                leg = Rect(x - half, rect.y1, x + half, track["top"] + LINK_WIRE)
            else:
                leg = Rect(x - half, track["bottom"], x + half, rect.y2)
            drawing.paint("metal1", leg.x1, leg.y1, leg.x2, leg.y2)
            boxes[net] = ("metal1", leg)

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

    boxes["b"] = ("metal1", Rect(outer.x1, outer.y1, outer.x1 + RING_TAP, outer.y1 + RING_TAP))
    label_ports(drawing, primitive, boxes)
    return drawing.tcl()


def primitive_script(primitive, magdir):
    if primitive.kind == "cap_array":
        return draw_capacitors(primitive, magdir)
    if primitive.kind == "res_string":
        return draw_resistors(primitive, magdir)
    raise ValueError(f"{primitive.name}: {primitive.kind} is not a passive kind")
