import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from pistil import netlist
from pistil.benches import BenchError, spice_number

TANKS = ("tank_p", "tank_n")
BIAS = "a1_bias"
TAIL = "tail"
MIRROR_GATE = "pgate"
NAMED = ("pgate", "cm_sense", "tail", "a1_bias", "avss", "avdd")
FEMTO = 1e15

# Design review R13: 2 fF from each tank node to a1_bias takes the loaded CMFB margin from 66.9 to 51.1 degrees
GREATEST_BIAS_COUPLING_FF = 2.0
# The mirror-symmetric drawing must give the two tank nodes the same capacitance within 2 fF
GREATEST_NODE_DIFFERENCE_FF = 2.0


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    size: float    # w/l times m

    def joins(self, first, second):
        return {self.drain, self.source} == {first, second}


@dataclass(frozen=True)
class Wiring:
    coupling: dict    # net -> net -> F, both ways
    transistors: list


@dataclass(frozen=True)
class Reading:
    node: str
    other: str
    coupling: dict    # net -> fF
    total: float
    differential: float


def net_of(node):
    """The net that a node belongs to: RC extraction splits a net into NET and NET__ pieces."""
    return node.lower().split("__", 1)[0]


# READING
def read(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read: {error.strerror}") from None
    try:
        lines = netlist.logical_lines(text)
        found = netlist.subcircuits(lines)
        if cell.lower() not in found:
            raise WiringError(f"{path}: no subcircuit {cell}")
        circuit = netlist.one(found, cell)
    except netlist.NetlistError as error:
        raise WiringError(f"{path}: {error}") from None

    coupling = defaultdict(lambda: defaultdict(float))
    nets = {net_of(port) for port in circuit.ports}
    transistors = []
    for line in lines[circuit.start + 1:circuit.end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        letter = tokens[0][0].upper()
        if letter == "C":
            first, second, value = capacitor(path, tokens)
            nets.update((first, second))
            if first != second:
                coupling[first][second] += value
                coupling[second][first] += value
        elif letter == "X":
            try:
                nodes, model, position = netlist.terminals(tokens)
            except netlist.NetlistError as error:
                raise WiringError(f"{path}: {error}") from None
            nodes = [net_of(node) for node in nodes]
            nets.update(nodes)
            if "fet" in model.lower() and len(nodes) == 4:
                transistors.append(transistor(path, tokens, nodes, position))
        elif len(tokens) >= 3:
            nets.update(net_of(node) for node in tokens[1:3])

    missing = [net for net in (*TANKS, BIAS) if net not in nets]
    if missing:
        raise WiringError(f"{path}: {cell} has no piece of {', '.join(missing)}")
    return Wiring({net: dict(row) for net, row in coupling.items()}, transistors)


def capacitor(path, tokens):
    if len(tokens) < 4:
        raise WiringError(f"{path}: capacitor {tokens[0]} has no value: {' '.join(tokens)!r}")
    try:
        value = spice_number(tokens[3])
    except BenchError:
        raise WiringError(f"{path}: capacitor {tokens[0]} has an unreadable value {tokens[3]!r}") from None
    return net_of(tokens[1]), net_of(tokens[2]), value


def transistor(path, tokens, nodes, position):
    sizes = {}
    for token in tokens[position + 1:]:
        key, _, value = token.partition("=")
        if key.lower() in ("w", "l", "m"):
            try:
                sizes[key.lower()] = spice_number(value)
            except BenchError:
                raise WiringError(f"{path}: {tokens[0]} has an unreadable {key} {value!r}") from None
    if "w" not in sizes or "l" not in sizes or sizes["l"] <= 0:
        raise WiringError(f"{path}: {tokens[0]} has no usable w and l")
    drain, gate, source, _ = nodes
    return Transistor(tokens[0], drain, gate, source, sizes["w"] / sizes["l"] * sizes.get("m", 1.0))


# DIFFERENTIAL MODE
def returns(transistors):
    """Charge coupled into tail and pgate that comes back into each tank node, as a share of that charge.

    The pair draws the tail's charge through its drains, split by size, which
    takes it off the tank nodes. The loads mirror pgate's charge into the tank
    nodes by their size over the diode's. These are DC ratios, and at 13 MHz
    the mirror gives back about 11% less.
    """
    pair = {tank: sum(device.size for device in transistors if device.joins(TAIL, tank)) for tank in TANKS}
    diodes = sum(device.size for device in transistors
                 if device.gate == MIRROR_GATE and MIRROR_GATE in (device.drain, device.source))
    loads = {tank: sum(device.size for device in transistors
                       if device.gate == MIRROR_GATE and tank in (device.drain, device.source)) for tank in TANKS}

    result = {}
    if sum(pair.values()):
        result[TAIL] = {tank: -pair[tank] / sum(pair.values()) for tank in TANKS}
    if sum(loads.values()):
        if not diodes:
            raise WiringError(f"{MIRROR_GATE} drives the tank loads but no diode sets its swing")
        result[MIRROR_GATE] = {tank: loads[tank] / diodes for tank in TANKS}
    return result


def readings(wiring):
    handed_back = returns(wiring.transistors)
    result = {}
    for node, other in (TANKS, TANKS[::-1]):
        own = wiring.coupling.get(node, {})
        opposite = wiring.coupling.get(other, {})
        total = sum(own.values())

        # The admittance bench holds the common mode and reads Im(I/V)/omega per node. The other
        # tank node swings against this one, and charge handed back to both nodes adds to one
        # reading and takes from the other.
        differential = total + own.get(other, 0.0)
        for net, shares in handed_back.items():
            differential += shares[node] * (own.get(net, 0.0) - opposite.get(net, 0.0))

        result[node] = Reading(node, other, {net: value * FEMTO for net, value in own.items()},
                               total * FEMTO, differential * FEMTO)
    return result, handed_back


# REPORT
def table(found):
    header = ["node", *NAMED, "other tank", "rest", "total", "differential"]
    rows = [header]
    for reading in found.values():
        named = [reading.coupling.get(net, 0.0) for net in NAMED]
        other = reading.coupling.get(reading.other, 0.0)
        rest = round(reading.total - sum(named) - other, 2) + 0.0
        rows.append([reading.node] + [f"{value:.2f}" for value in (*named, other, rest, reading.total,
                                                                    reading.differential)])
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                      for column, (cell, width) in enumerate(zip(row, widths))) for row in rows]


def weights(handed_back):
    """What each tank node's differential figure sums, as weights on its own and the other node's coupling."""
    lines = []
    for node, other in (TANKS, TANKS[::-1]):
        terms = [f"{other} x2"]
        for net, shares in handed_back.items():
            terms.append(f"{net} x{1 + shares[node]:.2f} with {other}'s x{-shares[node]:.2f}")
        lines.append(f"{node} differential: " + ", ".join(terms + ["the rest x1"]))
    return lines


def verdicts(found):
    bias = {node: reading.coupling.get(BIAS, 0.0) for node, reading in found.items()}
    coupling = (f"bias coupling: {bias[TANKS[0]]:.2f} fF from tank_p and {bias[TANKS[1]]:.2f} fF from tank_n "
                f"to {BIAS}, limit {GREATEST_BIAS_COUPLING_FF:g} fF")
    lines = [("FAIL " if max(bias.values()) > GREATEST_BIAS_COUPLING_FF else "PASS ") + coupling]

    difference = found[TANKS[0]].differential - found[TANKS[1]].differential
    plain = found[TANKS[0]].total - found[TANKS[1]].total
    node = (f"node difference: tank_p minus tank_n is {difference:+.2f} fF in the differential mode "
            f"({plain:+.2f} fF in total), limit {GREATEST_NODE_DIFFERENCE_FF:g} fF either way")
    lines.append(("FAIL " if abs(difference) > GREATEST_NODE_DIFFERENCE_FF else "PASS ") + node)
    return lines


def report(path, cell):
    wiring = read(path, cell)
    found, handed_back = readings(wiring)
    return [f"tank wiring of {cell} in {path}, fF", *table(found), *weights(handed_back), *verdicts(found)]


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.tank_wiring",
                                     description="Check the wiring capacitance of the tank nodes in an extracted netlist.")
    parser.add_argument("netlist", type=Path, help="extracted netlist, capacitance only or RC")
    parser.add_argument("--cell", default="oscillator_core", help="subcircuit to read (default oscillator_core)")
    arguments = parser.parse_args(argv)

    try:
        lines = report(arguments.netlist, arguments.cell)
    except WiringError as error:
        print(f"ERROR tank wiring: {error}")
        return 1
    print("\n".join(lines))
    return 1 if any(line.startswith("FAIL") for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
