import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

UNIT = 0.005    # um per Magic internal unit (magscale 1 2)

# Routing grid in internal units
WIRE = 64           # metal width, and every via is a square of this side
TRACK_PITCH = 140   # met2 tracks in a channel, and met1 spines
COLUMN_GAP = 200    # clear diffusion between neighbouring fingers
CHANNEL_MARGIN = 80
RING_TAP = 120      # tap width
RING_CONTACT = 68   # licon and mcon band inside the tap
RING_CLEARANCE = 240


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


# SHAPES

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


def bounds(rects):
    result = rects[0]
    for rect in rects[1:]:
        result = result.union(rect)
    return result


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
