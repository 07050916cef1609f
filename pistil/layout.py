import sys
from dataclasses import dataclass
from pathlib import Path

from pistil import params as parameters
from pistil import passives, placement
from pistil.drawing import (CHANNEL_MARGIN, COLUMN_GAP, RING_CLEARANCE, RING_CONTACT, RING_TAP, TRACK_PITCH,
                            WIRE, Drawing, Rect, bounds, draw_ring, gencell, read_mag, run_magic, um)

# Two rows keep every n diffusion within 15 um of the ring's tap (LU.2); more
# rows get a tap row between every two neighbours, which keeps the rows evenly
# spaced and so keeps their centroid.
ROWS_WITHOUT_TAPS = 2

METAL1_SPACE = 28    # met1.2, in internal units


# DEVICE CELLS

@dataclass
class DeviceCell:
    name: str
    bbox: Rect
    gate: Rect
    left: Rect
    right: Rect


def device_cell(name, mag_path):
    layers = read_mag(mag_path)
    channel = [r for key in ("mvnmos", "mvpmos") for r in layers.get(key, [])]
    metal = layers.get("metal1", [])
    if not channel or not metal:
        raise RuntimeError(f"{mag_path}: no gate or no metal1 in the generated device")
    gate_area = bounds(channel)
    left = bounds([r for r in metal if r.x2 <= gate_area.x1])
    right = bounds([r for r in metal if r.x1 >= gate_area.x2])
    over_gate = [r for r in metal if r.x1 > gate_area.x1 - 20 and r.x2 < gate_area.x2 + 20]
    gate = bounds(over_gate)

    # The gate wire runs down the finger between the diffusion strips. On a
    # short gate (0.5 um) that breaks met1 spacing, so there it starts at the
    # gate contact above the channel.
    if min(gate.cx - WIRE // 2 - left.x2, right.x1 - gate.cx - WIRE // 2) < METAL1_SPACE:
        contact = [r for r in over_gate if r.y1 >= gate_area.y2]
        if not contact:
            raise RuntimeError(f"{mag_path}: no gate contact above the channel in the generated device")
        gate = bounds(contact)
    paint = [r for key, rects in layers.items() if key not in ("checkpaint",) for r in rects]
    return DeviceCell(name=name, bbox=bounds(paint), gate=gate, left=left, right=right)


def generate_device(primitive, length, magdir):
    """One finger of the given length."""
    model = parameters.DEVICES[primitive.device]["model"]
    arguments = f"w {primitive.w:g} l {length:g} nf 1 guard 0 topc 1 botc 0 full_metal 1"
    name = gencell(model, arguments, magdir)
    return device_cell(name, Path(magdir) / f"{name}.mag")


def generate_devices(primitive, magdir):
    """The finger cell of every pattern letter; a cascode's upper level has its own length."""
    cell = generate_device(primitive, primitive.l, magdir)
    cells = {letter: cell for letter in list(primitive.counts) + [placement.DUMMY]}
    if primitive.kind == "cascode":
        cells["C"] = generate_device(primitive, primitive.l_cascode, magdir)
    return cells


# TOP CELL

# Nets of each finger, by pattern letter: (gate, left diffusion, right diffusion)
FINGER_NETS = {
    "pair": {"A": ("g1", "s", "d1"), "B": ("g2", "s", "d2")},
    "mirror": {"R": ("ref", "s", "ref"), "O": ("ref", "s", "out"), "Q": ("ref", "s", "out2")},
    "cascode": {"G": ("g", "s", "mid"), "C": ("g_cas", "mid", "d")},
    "array": {"A": ("g", "s", "d")},
}

# Nets inside a cell that have no port
INNER_NETS = {"cascode": ("mid",)}


def finger_nets(primitive, letter):
    if letter == placement.DUMMY:
        return ("b", "b", "b")
    return FINGER_NETS[primitive.kind][letter]


@dataclass
class Plan:
    width: int
    height: int
    ports: dict    # net: label box on its spine
    mirrors: dict  # net: label box on its right-hand spine, for a port with a spine on each side


def draw_array(drawing, primitive, cells):
    """Place every finger, route gates above each row and diffusions below, join rows with met1 spines."""
    rows = placement.rows_for(primitive)
    order = list(primitive.ports) + list(INNER_NETS.get(primitive.kind, ()))
    if "out2" in order:
        # The reference track and spine between the two outputs, so that each output couples to it alike
        order.remove("ref")
        order.insert(order.index("out2"), "ref")
    nets = [net for net in order if net != "b"]

    # Spines left of the fingers, and right of them for the ports that leave on
    # the right and those with a spine on each side. The two channels are
    # equally wide and a right spine mirrors the left spine of the same rank.
    # A right port takes the rank of the left port it mirrors, in the order
    # that both are listed, and a port on both sides keeps its rank.
    left = [net for net in nets if net not in primitive.right]
    right = []
    if primitive.right or primitive.both:
        left = [net for net in left if net in primitive.ports] + [net for net in left if net not in primitive.ports]
        unpaired = iter(primitive.right)
        right = [net if net in primitive.both else next(unpaired, None) for net in left]
        right += list(unpaired)
    spine_count = max(len(left), len(right))

    # Tracks in each channel, nearest the fingers first
    gate_nets = sorted({finger_nets(primitive, letter)[0] for row in rows for letter in row},
                       key=lambda n: (n == "b", order.index(n)))
    diffusion_nets = sorted({net for row in rows for letter in row for net in finger_nets(primitive, letter)[1:]},
                            key=lambda n: (n == "b", order.index(n)))

    # Every finger is centred on its column, so fingers of two lengths share one pitch.
    x1 = min(cell.bbox.x1 for cell in cells.values())
    x2 = max(cell.bbox.x2 for cell in cells.values())
    y1 = min(cell.bbox.y1 for cell in cells.values())
    y2 = max(cell.bbox.y2 for cell in cells.values())
    pitch = x2 - x1 + COLUMN_GAP
    array_x0 = RING_CLEARANCE + spine_count * TRACK_PITCH + CHANNEL_MARGIN - x1
    diffusion_channel = CHANNEL_MARGIN + len(diffusion_nets) * TRACK_PITCH
    gate_channel = CHANNEL_MARGIN + len(gate_nets) * TRACK_PITCH
    finger_height = y2 - y1
    row_height = diffusion_channel + finger_height + gate_channel
    tap_row = RING_CLEARANCE + RING_TAP + RING_CLEARANCE if len(rows) > ROWS_WITHOUT_TAPS else 0

    tracks = []    # (net, y)
    columns = len(rows[0])
    array_left = array_x0 + x1
    array_x1 = array_x0 + (columns - 1) * pitch + x2

    for row_index, labels in enumerate(rows):
        base = RING_CLEARANCE + row_index * (row_height + tap_row)
        finger_y = base + diffusion_channel - y1
        diffusion_tracks = {net: base + diffusion_channel - CHANNEL_MARGIN - (i + 1) * TRACK_PITCH + TRACK_PITCH // 2
                            for i, net in enumerate(diffusion_nets)}
        gate_base = finger_y + y2 + CHANNEL_MARGIN
        gate_tracks = {net: gate_base + i * TRACK_PITCH + TRACK_PITCH // 2 for i, net in enumerate(gate_nets)}

        for column, letter in enumerate(labels):
            x = array_x0 + column * pitch
            gate_net, left_net, right_net = finger_nets(primitive, letter)
            cell = cells[letter]
            drawing.place(cell, x, finger_y, f"M{row_index}_{column}_{letter}")

            # gate up to its track
            gate = cell.gate
            top = gate_tracks[gate_net]
            drawing.paint("metal1", x + gate.cx - WIRE // 2, finger_y + gate.y1, x + gate.cx + WIRE // 2, top + WIRE // 2)
            drawing.via(x + gate.cx, top)

            # diffusions down to their tracks
            for strip, net in ((cell.left, left_net), (cell.right, right_net)):
                bottom = diffusion_tracks[net]
                drawing.paint("metal1", x + strip.x1, bottom - WIRE // 2 - 20, x + strip.x2, finger_y + strip.y2)
                drawing.via(x + strip.cx, bottom)

        for net, y in list(diffusion_tracks.items()) + list(gate_tracks.items()):
            tracks.append((net, y))

    # met2 tracks, b out to the ring and the others to their spines
    spines = {net: array_left - (spine_count - i) * TRACK_PITCH + TRACK_PITCH // 2 for i, net in enumerate(left)}
    mirrored = {net: array_x1 + (spine_count - i) * TRACK_PITCH - TRACK_PITCH // 2 for i, net in enumerate(right) if net}
    right_channel = spine_count * TRACK_PITCH + CHANNEL_MARGIN if right else 0
    ring_inner_x2 = array_x1 + right_channel + RING_CLEARANCE
    for net, y in tracks:
        if net == "b":
            x1, x2 = -RING_TAP // 2 - WIRE // 2 - 20, ring_inner_x2 + RING_TAP // 2 + WIRE // 2 + 20
        else:
            x1 = spines[net] - WIRE // 2 - 20 if net in spines else array_left
            x2 = mirrored[net] + WIRE // 2 + 20 if net in mirrored else array_x1
        drawing.paint("metal2", x1, y - WIRE // 2, x2, y + WIRE // 2)
        if net == "b":
            drawing.via(-RING_TAP // 2, y)
            drawing.via(ring_inner_x2 + RING_TAP // 2, y)
        for side in (spines, mirrored):
            if net in side:
                drawing.via(side[net], y)

    height = RING_CLEARANCE + len(rows) * row_height + (len(rows) - 1) * tap_row + RING_CLEARANCE
    if tap_row:
        for index in range(len(rows) - 1):
            y = RING_CLEARANCE + (index + 1) * row_height + index * tap_row + RING_CLEARANCE
            draw_tap_row(drawing, primitive.ring, ring_inner_x2, y)

    ports, mirrors = {}, {}
    for net, x in list(mirrored.items()) + list(spines.items()):
        ys = [y for n, y in tracks if n == net]
        drawing.paint("metal1", x - WIRE // 2, min(ys) - WIRE // 2 - 20, x + WIRE // 2, max(ys) + WIRE // 2 + 20)
        box = Rect(x - WIRE // 2, min(ys) - WIRE // 2, x + WIRE // 2, min(ys) + WIRE // 2)
        if net in ports:
            mirrors[net] = ports[net]
        ports[net] = box
    return Plan(width=ring_inner_x2, height=height, ports=ports, mirrors=mirrors)


def draw_tap_row(drawing, kind, width, y):
    """Tap across the ring's opening, joined to its sides, contacted up to li only.

    The met1 spines cross it, so it carries no met1 of its own.
    """
    tap, contact = ("mvpsubdiff", "mvpsubdiffcont") if kind == "p" else ("mvnsubdiff", "mvnsubdiffcont")
    inset = (RING_TAP - RING_CONTACT) // 2
    drawing.paint(tap, 0, y, width, y + RING_TAP)
    drawing.paint(contact, -RING_TAP + inset, y + inset, width + RING_TAP - inset, y + inset + RING_CONTACT)


def primitive_script(primitive, cells=None):
    drawing = Drawing()
    if primitive.kind == "guard_ring":
        inner = Rect(0, 0, um(primitive.inner_width), um(primitive.inner_height))
        outer = draw_ring(drawing, primitive.ring, inner.x1, inner.y1, inner.x2, inner.y2)
        drawing.label("ring", "metal1", Rect(outer.x1, outer.y1, outer.x1 + RING_TAP, outer.y1 + RING_TAP), 1)
    else:
        plan = draw_array(drawing, primitive, cells)
        outer = draw_ring(drawing, primitive.ring, 0, 0, plan.width, plan.height)
        corner = Rect(outer.x1, outer.y1, outer.x1 + RING_TAP, outer.y1 + RING_TAP)
        for index, net in enumerate(primitive.ports, start=1):
            drawing.label(net, "metal1", corner if net == "b" else plan.ports[net], index)
        for net, rect in plan.mirrors.items():
            drawing.lines.append(f"box values {rect.x1} {rect.y1} {rect.x2} {rect.y2}\nlabel {net} c metal1")
    return drawing.tcl()


def build(primitive, magdir, gdsdir):
    magdir, gdsdir = Path(magdir), Path(gdsdir)
    magdir.mkdir(parents=True, exist_ok=True)
    gdsdir.mkdir(parents=True, exist_ok=True)

    # Magic would load an earlier cell of the same name and paint over it.
    (magdir / f"{primitive.name}.mag").unlink(missing_ok=True)

    if primitive.kind in ("cap_array", "res_string"):
        body = passives.primitive_script(primitive, magdir)
    else:
        cells = generate_devices(primitive, magdir) if primitive.device else None
        body = primitive_script(primitive, cells)
    gds = (gdsdir / f"{primitive.name}.gds").resolve()
    script = f"""
drc off
snap internal
load {primitive.name} -silent
{body}
select top cell
save {primitive.name}
gds write {gds}
puts "PISTIL DONE"
"""
    run_magic(script, magdir)
    return gds


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        sys.stderr.write("usage: python -m pistil.layout PARAMS MAGDIR GDSDIR [CELL ...]\n")
        return 2
    try:
        parameter_set = parameters.load(argv[0])
        names = parameter_set.named(argv[3:])
    except parameters.ParameterError as error:
        sys.stderr.write(f"error: {error}\n")
        return 1
    for name in names:
        gds = build(parameter_set[name], argv[1], argv[2])
        print(f"{name}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
