import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from pistil import params as parameters
from pistil import placement

UNIT = 0.005    # um per Magic internal unit (magscale 1 2)

# Routing grid in internal units
WIRE = 64           # metal width, and every via is a square of this side
TRACK_PITCH = 140   # met2 tracks in a channel, and met1 spines
COLUMN_GAP = 200    # clear diffusion between neighbouring fingers
CHANNEL_MARGIN = 80
RING_TAP = 120      # tap width
RING_CONTACT = 68   # licon and mcon band inside the tap
RING_CLEARANCE = 240

# Two rows keep every n diffusion within 15 um of the ring's tap (LU.2); more
# rows get a tap row between every two neighbours, which keeps the rows evenly
# spaced and so keeps their centroid.
ROWS_WITHOUT_TAPS = 2


def um(value):
    return int(round(value / UNIT))


def magic_command():
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise FileNotFoundError(f"Magic start-up file not found: {rc}")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc)]


def run_magic(script, workdir):
    workdir = Path(workdir)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=workdir, delete=False) as handle:
        handle.write(script + "\nquit -noprompt\n")
        path = handle.name
    try:
        result = subprocess.run(magic_command() + [path], cwd=workdir, capture_output=True, text=True,
                                timeout=600, stdin=subprocess.DEVNULL)
    finally:
        os.unlink(path)
    if result.returncode != 0 or "PISTIL DONE" not in result.stdout:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise RuntimeError(f"Magic failed in {workdir} (exit {result.returncode})")
    return result.stdout


# DEVICE CELLS

@dataclass
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2


@dataclass
class DeviceCell:
    name: str
    bbox: Rect
    gate: Rect
    left: Rect
    right: Rect


def read_mag(path):
    layers, layer = {}, None
    for line in Path(path).read_text().splitlines():
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
            continue
        if line.startswith("rect ") and layer:
            x1, y1, x2, y2 = map(int, line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
    return layers


def _bounds(rects):
    result = rects[0]
    for rect in rects[1:]:
        result = result.union(rect)
    return result


def device_cell(name, mag_path):
    layers = read_mag(mag_path)
    channel = [r for key in ("mvnmos", "mvpmos") for r in layers.get(key, [])]
    metal = layers.get("metal1", [])
    if not channel or not metal:
        raise RuntimeError(f"{mag_path}: no gate or no metal1 in the generated device")
    gate_area = _bounds(channel)
    left = _bounds([r for r in metal if r.x2 <= gate_area.x1])
    right = _bounds([r for r in metal if r.x1 >= gate_area.x2])
    gate = _bounds([r for r in metal if r.x1 > gate_area.x1 - 20 and r.x2 < gate_area.x2 + 20])
    paint = [r for key, rects in layers.items() if key not in ("checkpaint",) for r in rects]
    return DeviceCell(name=name, bbox=_bounds(paint), gate=gate, left=left, right=right)


def gencell(model, arguments, magdir):
    """Run the kit's generator for one device, save its cell in magdir and return the cell's name."""
    script = f"""
drc off
set name [magic::gencell_makecell sky130::{model} {arguments}]
load $name
save $name
puts "PISTIL CELL $name"
puts "PISTIL DONE"
"""
    output = run_magic(script, magdir)
    return re.search(r"PISTIL CELL (\S+)", output).group(1)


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

class Drawing:
    """Tcl for one Magic cell, in internal units."""

    def __init__(self):
        self.lines = []

    def paint(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.lines.append(f"box values {x1} {y1} {x2} {y2}\npaint {layer}")

    def ring(self, layer, x1, y1, x2, y2, width):
        self.paint(layer, x1, y1, x2, y1 + width)
        self.paint(layer, x1, y2 - width, x2, y2)
        self.paint(layer, x1, y1, x1 + width, y2)
        self.paint(layer, x2 - width, y1, x2, y2)

    def via(self, x, y):
        half = WIRE // 2
        self.paint("via1", x - half, y - half, x + half, y + half)

    def place(self, cell, x, y, instance):
        # The box's lower-left corner takes the cell's bounding box corner.
        self.lines.append(f"box values {x + cell.bbox.x1} {y + cell.bbox.y1} {x + cell.bbox.x1} {y + cell.bbox.y1}\n"
                          f"getcell {cell.name}\nidentify {instance}")

    def label(self, text, layer, rect, index):
        self.lines.append(f"box values {rect.x1} {rect.y1} {rect.x2} {rect.y2}\n"
                          f"label {text} c {layer}\nport make {index}")

    def tcl(self):
        return "\n".join(self.lines)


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


def draw_array(drawing, primitive, cells):
    """Place every finger, route gates above each row and diffusions below, join rows with met1 spines."""
    rows = placement.rows_for(primitive)
    order = list(primitive.ports) + list(INNER_NETS.get(primitive.kind, ()))
    if "out2" in order:
        # The reference track and spine between the two outputs, so that each output couples to it alike
        order.remove("ref")
        order.insert(order.index("out2"), "ref")
    nets = [net for net in order if net != "b"]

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
    spine_count = len(nets)
    array_x0 = RING_CLEARANCE + spine_count * TRACK_PITCH + CHANNEL_MARGIN - x1
    diffusion_channel = CHANNEL_MARGIN + len(diffusion_nets) * TRACK_PITCH
    gate_channel = CHANNEL_MARGIN + len(gate_nets) * TRACK_PITCH
    finger_height = y2 - y1
    row_height = diffusion_channel + finger_height + gate_channel
    tap_row = RING_CLEARANCE + RING_TAP + RING_CLEARANCE if len(rows) > ROWS_WITHOUT_TAPS else 0

    tracks = []    # (net, y)
    columns = len(rows[0])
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
    spines = {net: RING_CLEARANCE + CHANNEL_MARGIN + i * TRACK_PITCH + TRACK_PITCH // 2 for i, net in enumerate(nets)}
    ring_inner_x2 = array_x1 + RING_CLEARANCE
    for net, y in tracks:
        if net == "b":
            x1, x2 = -RING_TAP // 2 - WIRE // 2 - 20, ring_inner_x2 + RING_TAP // 2 + WIRE // 2 + 20
        else:
            x1, x2 = spines[net] - WIRE // 2 - 20, array_x1
        drawing.paint("metal2", x1, y - WIRE // 2, x2, y + WIRE // 2)
        if net == "b":
            drawing.via(-RING_TAP // 2, y)
            drawing.via(ring_inner_x2 + RING_TAP // 2, y)
        else:
            drawing.via(spines[net], y)

    height = RING_CLEARANCE + len(rows) * row_height + (len(rows) - 1) * tap_row + RING_CLEARANCE
    if tap_row:
        for index in range(len(rows) - 1):
            y = RING_CLEARANCE + (index + 1) * row_height + index * tap_row + RING_CLEARANCE
            draw_tap_row(drawing, primitive.ring, ring_inner_x2, y)

    ports = {}
    for net, x in spines.items():
        ys = [y for n, y in tracks if n == net]
        drawing.paint("metal1", x - WIRE // 2, min(ys) - WIRE // 2 - 20, x + WIRE // 2, max(ys) + WIRE // 2 + 20)
        ports[net] = Rect(x - WIRE // 2, min(ys) - WIRE // 2, x + WIRE // 2, min(ys) + WIRE // 2)
    return Plan(width=ring_inner_x2, height=height, ports=ports)


def draw_tap_row(drawing, kind, width, y):
    """Tap across the ring's opening, joined to its sides, contacted up to li only.

    The met1 spines cross it, so it carries no met1 of its own.
    """
    tap, contact = ("mvpsubdiff", "mvpsubdiffcont") if kind == "p" else ("mvnsubdiff", "mvnsubdiffcont")
    inset = (RING_TAP - RING_CONTACT) // 2
    drawing.paint(tap, 0, y, width, y + RING_TAP)
    drawing.paint(contact, -RING_TAP + inset, y + inset, width + RING_TAP - inset, y + inset + RING_CONTACT)


def draw_ring(drawing, kind, x1, y1, x2, y2):
    """Closed tap ring whose inner edge is the given box, contacted up to met1 all round."""
    tap, contact = ("mvpsubdiff", "mvpsubdiffcont") if kind == "p" else ("mvnsubdiff", "mvnsubdiffcont")
    ox1, oy1, ox2, oy2 = x1 - RING_TAP, y1 - RING_TAP, x2 + RING_TAP, y2 + RING_TAP
    inset = (RING_TAP - RING_CONTACT) // 2
    drawing.ring(tap, ox1, oy1, ox2, oy2, RING_TAP)
    drawing.ring(contact, ox1 + inset, oy1 + inset, ox2 - inset, oy2 - inset, RING_CONTACT)
    drawing.ring("viali", ox1 + inset, oy1 + inset, ox2 - inset, oy2 - inset, RING_CONTACT)
    drawing.ring("metal1", ox1, oy1, ox2, oy2, RING_TAP)
    if kind == "n":
        well = 70    # MV n-tap inside n-well by 0.33 um (diff/tap.19)
        drawing.paint("nwell", ox1 - well, oy1 - well, ox2 + well, oy2 + well)
    return Rect(ox1, oy1, ox2, oy2)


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
    return drawing.tcl()


def build(primitive, magdir, gdsdir):
    magdir, gdsdir = Path(magdir), Path(gdsdir)
    magdir.mkdir(parents=True, exist_ok=True)
    gdsdir.mkdir(parents=True, exist_ok=True)

    # Magic would load an earlier cell of the same name and paint over it.
    (magdir / f"{primitive.name}.mag").unlink(missing_ok=True)

    if primitive.kind in ("cap_array", "res_string"):
        from pistil import passives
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
