import argparse
import re
import subprocess
import sys
import time
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from pistil.benches import BenchError, spice_number
from pistil.drawing import run_magic
from pistil.netlist import NetlistError, logical_lines, one, subcircuits, terminals

# sky130 layers whose texts name nets, and the metals' label and pin purposes,
# which are on no mask but which Magic would read as metal
LABELLED = set(range(64, 73)) | {122}
UNPRINTED = {(layer, purpose) for layer in range(67, 73) for purpose in (5, 16)}

PIECE = re.compile(r"^(.+)\.([nt])(\d+)$")
RC_NETLIST = "{cell}.rc.spice"
C_NETLIST = "{cell}.c.spice"


class RcError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    rest: list      # model and parameters of a device
    value: float = 0.0

    @property
    def letter(self):
        return self.name[0].upper()


@dataclass
class Reduced:
    text: str
    resistors: Counter      # net, or "a|b" across two nets: Magic's count
    kept: Counter           # the same, as written
    capacitors: int         # Magic's capacitors, every one written
    restored: int           # pairs that only the capacitance-only netlist holds
    devices: int
    magic_farads: float
    farads: float


# READING
def value_of(token):
    try:
        return spice_number(token)
    except BenchError:
        return None


def read_netlist(text, cell, source):
    """The ports and elements of the cell in a flat Magic netlist."""
    try:
        lines = logical_lines(text)
        top = one(subcircuits(lines), cell)
    except NetlistError as error:
        raise RcError(f"{source}: {error}") from None

    elements = []
    for line in lines[top.start + 1:top.end]:
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        letter = tokens[0][0].upper()
        if letter in "RC":
            value = value_of(tokens[3]) if len(tokens) == 4 else None
            if value is None:
                raise RcError(f"{source}: cannot read the element line '{line[:80]}'")
            elements.append(Element(tokens[0], tokens[1:3], [], value))
        elif letter in "XM":
            try:
                nodes, _, position = terminals(tokens)
            except NetlistError:
                raise RcError(f"{source}: cannot read the element line '{line[:80]}'") from None
            elements.append(Element(tokens[0], nodes, tokens[position:]))
        else:
            raise RcError(f"{source}: cannot read the element line '{line[:80]}'")
    return top.ports, elements


def read_ports(path, cell):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RcError(f"cannot read the schematic: {error}") from None
    try:
        return one(subcircuits(logical_lines(text)), cell).ports
    except NetlistError as error:
        raise RcError(f"{path}: {error}") from None


def split(node):
    """The net of a node and its piece suffix, '' for the net's own node. Magic ends unlabelled nets with '#'."""
    match = PIECE.match(node)
    if match:
        return match[1].rstrip("#"), match[2] + match[3]
    return node.rstrip("#"), ""


def piece_order(node):
    match = PIECE.match(node)
    return (0, "", 0) if not match else (1, match[2], int(match[3]))


# REDUCTION
def node_names(elements, joined):
    """Our name of each of Magic's nodes: NET for a joined supply and for one piece of every other net, NET__PIECE else."""
    pieces = defaultdict(set)
    for element in elements:
        for node in element.nodes:
            pieces[split(node)[0]].add(node)

    names = {}
    for net, nodes in pieces.items():
        # A net that extresist renamed throughout has no node of its own, so its first piece takes the name.
        plain = min(nodes, key=piece_order)
        for node in nodes:
            names[node] = net if net in joined or node == plain else f"{net}__{split(node)[1]}"
    return names


def pair(a, b):
    return tuple(sorted((split(a)[0], split(b)[0])))


def targets(elements):
    """Capacitance of each pair of nets in the capacitance-only netlist."""
    found = defaultdict(float)
    for element in elements:
        if element.letter == "C" and pair(*element.nodes)[0] != pair(*element.nodes)[1]:
            found[pair(*element.nodes)] += element.value
    return found


def reduce(rc_elements, c_elements, cell, ports, supplies, join=True):
    """Our netlist from Magic's RC netlist, with the supplies joined and each pair of nets at its true capacitance.

    extresist adds every coupling capacitance of a net once more, as capacitors
    from the pieces of the net to the substrate. The capacitors of each pair of
    nets are scaled together to the pair's capacitance in the capacitance-only
    netlist of the same extraction. A pair that the RC netlist lacks (the
    couplings of a net whose own node extresist removed) gets one capacitor.
    """
    nets = {split(node)[0] for element in rc_elements for node in element.nodes}
    by_lower = {net.lower(): net for net in nets}
    header = []
    for port in ports:
        if port.lower() not in by_lower:
            raise RcError(f"the port {port} of the schematic is not a net of the extracted layout")
        header.append(by_lower[port.lower()])
    joined = set()
    for supply in supplies:
        if supply.lower() not in by_lower:
            raise RcError(f"the supply {supply} is not a net of the extracted layout")
        joined.add(by_lower[supply.lower()])
    if not any(element.letter == "R" for element in rc_elements):
        raise RcError("Magic's RC netlist holds no resistor")

    names = node_names(rc_elements, joined if join else set())

    wanted = targets(c_elements)
    groups = defaultdict(list)
    for element in rc_elements:
        if element.letter == "C":
            groups[pair(*element.nodes)].append(element)
    scale = {}
    for key, members in groups.items():
        held = sum(element.value for element in members)
        scale[key] = 1.0 if key[0] == key[1] or held <= 0 else wanted.get(key, 0.0) / held
    missing = sorted(key for key, farads in wanted.items()
                     if farads > 0 and sum(element.value for element in groups.get(key, [])) <= 0)

    resistors, kept, lines = Counter(), Counter(), []
    for element in rc_elements:
        nodes = [names[node] for node in element.nodes]
        if element.letter == "R":
            a, b = (split(node)[0] for node in element.nodes)
            key = a if a == b else "|".join(sorted((a, b)))
            resistors[key] += 1
            if join and a == b and a in joined:
                continue
            kept[key] += 1
            lines.append(f"{element.name} {' '.join(nodes)} {element.value:.6g}")
        elif element.letter == "C":
            farads = element.value * scale[pair(*element.nodes)]
            lines.append(f"{element.name} {' '.join(nodes)} {farads:.6g}")
        else:
            lines.append(" ".join([element.name, *nodes, *element.rest]))
    for number, (a, b) in enumerate(missing):
        if a not in nets or b not in nets:
            raise RcError(f"the capacitance-only netlist couples {a} and {b}, which the RC netlist lacks")
        lines.append(f"Cpair{number} {a} {b} {wanted[a, b]:.6g}")

    joined_words = f", {' '.join(sorted(joined))} joined" if join and joined else ""
    text = "\n".join([f"* {cell}, RC extracted by Magic{joined_words}",
                      f".subckt {cell} {' '.join(header)}", *lines, f".ends {cell}", ""])
    capacitors = [element for element in rc_elements if element.letter == "C"]
    return Reduced(text, resistors, kept, len(capacitors), len(missing),
                   sum(element.letter in "XM" for element in rc_elements),
                   sum(element.value for element in capacitors if pair(*element.nodes)[0] != pair(*element.nodes)[1]),
                   sum(wanted.values()))


# EXTRACTION
def flatten(gds, cell, path):
    """The cell flattened into one GDS cell that keeps only the top cell's net labels."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RcError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise RcError(f"{gds} holds no cell {cell}")
    top = layout.cell(cell)
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(kdb.Shapes.STexts)
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.layer not in LABELLED:
            top.shapes(layer).clear(kdb.Shapes.STexts)
    top.flatten(True)
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if (info.layer, info.datatype) in UNPRINTED:
            top.shapes(layer).clear(kdb.Shapes.SPolygons | kdb.Shapes.SBoxes | kdb.Shapes.SPaths)
    options = kdb.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(path), options)


def magic_script(flat, cell):
    # simplify off and the zero thresholds keep every resistor that extresist finds
    return f"""drc off
gds read {flat}
if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in the flattened layout" }}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist off
ext2spice -o {C_NETLIST.format(cell=cell)}
ext2spice extresist on
ext2spice -o {RC_NETLIST.format(cell=cell)}
puts "PISTIL DONE"
"""


def extract(gds, cell, work):
    """Run Magic's resistance extraction in work; return the seconds it took."""
    work.mkdir(parents=True, exist_ok=True)
    for name in (RC_NETLIST, C_NETLIST):
        (work / name.format(cell=cell)).unlink(missing_ok=True)
    flatten(gds, cell, work / "flat.gds")
    start = time.monotonic()
    try:
        log = run_magic(magic_script("flat.gds", cell), work)
    except (RuntimeError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise RcError(f"the resistance extraction of {cell} failed: {error}") from None
    seconds = time.monotonic() - start
    (work / "magic.log").write_text(log)
    return seconds


def read_magic(work, cell):
    found = []
    for name in (RC_NETLIST, C_NETLIST):
        path = work / name.format(cell=cell)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise RcError(f"cannot read Magic's netlist: {error}") from None
        found.append(read_netlist(text, cell, path)[1])
    return found


def build(gds, cell, schematic, output, supplies, join=True, work=None, reuse=False):
    output = Path(output)
    work = Path(work) if work else output.with_name(output.stem + ".magic")
    ports = read_ports(schematic, cell)
    seconds = None
    if not reuse:
        if not Path(gds).is_file():
            raise RcError(f"no layout at {gds}")
        seconds = extract(gds, cell, work)
    rc_elements, c_elements = read_magic(work, cell)
    reduced = reduce(rc_elements, c_elements, cell, ports, supplies, join)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".part")
    temporary.write_text(reduced.text)
    temporary.replace(output)
    return reduced, seconds


# REPORT
def summary(reduced, seconds):
    lines = [] if seconds is None else [f"magic: {seconds:.0f} s"]
    lines.append(f"{'resistors':<24}{'magic':>8}{'kept':>8}")
    for net, count in sorted(reduced.resistors.items(), key=lambda item: (-item[1], item[0])):
        lines.append(f"{net:<24}{count:>8}{reduced.kept[net]:>8}")
    lines.append(f"{'total':<24}{sum(reduced.resistors.values()):>8}{sum(reduced.kept.values()):>8}")
    lines.append(f"capacitors: {reduced.capacitors} of Magic's, {reduced.restored} pairs restored")
    lines.append(f"capacitance: {reduced.magic_farads * 1e15:.1f} fF in Magic's RC netlist, "
                 f"{reduced.farads * 1e15:.1f} fF written")
    lines.append(f"devices: {reduced.devices}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.rc_netlist",
                                     description="Extract a block with Magic's wire resistance, each supply as one node.")
    parser.add_argument("layout", type=Path, help="the block's GDS")
    parser.add_argument("cell")
    parser.add_argument("schematic", type=Path, help="the block schematic (SPICE), for the port order")
    parser.add_argument("output", type=Path, help="the RC netlist to write")
    parser.add_argument("--join", action="append", default=[], metavar="NET",
                        help="a supply net whose pieces become one node (repeat for each)")
    parser.add_argument("--every-supply-resistor", action="store_true",
                        help="keep the supplies' resistors and pieces, for an IR-drop operating point")
    parser.add_argument("--work", type=Path, help="folder for Magic's files (default: OUTPUT's stem + .magic)")
    parser.add_argument("--reuse", action="store_true", help="reduce the netlists that Magic left in the work folder")
    arguments = parser.parse_args(argv)
    try:
        reduced, seconds = build(arguments.layout, arguments.cell, arguments.schematic, arguments.output,
                                 arguments.join, not arguments.every_supply_resistor, arguments.work, arguments.reuse)
    except RcError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(summary(reduced, seconds))
    print(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
