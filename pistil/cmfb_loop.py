import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from pistil import benches, link, params, schematic, spice
from pistil.netlist import NetlistError as LoopError
from pistil.netlist import logical_lines, one, subcircuits, terminals

# Where the CMFB amplifier's output correction enters the loop, per block: the
# gate net of the devices that carry it, the net their drains feed, and the
# primitive role whose fingers they are, and the node that the moved drains
# join. The splice finds the devices wherever the netlist draws them. In the
# core these are A1's reference-side fingers on pgate, in the OTA the output
# fingers of A2's mirror on the CMFB diode.
CORRECTION = {"oscillator_core": {"gate": "vcm_ref", "drain": "pgate", "role": "a1_pair", "joined": "a1_out"},
              "readout_ota": {"gate": "a2_mirror", "drain": "cmfb", "role": "a2_load", "joined": "a2_out"}}

# Fingers that carry the correction, per kind of the role's primitive: one side
# of a pair, the output of a mirror
CARRIERS = {"pair": "fingers", "mirror": "out_fingers"}

JOINED = "a1_out"

# Bench nodes of each block's ports; the spliced cell adds the joined node and the drain net
BENCH_NODES = {
    "oscillator_core": {"tank_p": "tank_p", "tank_n": "tank_n", "ibias": "ibias", "vcm_ref": "vcm_ref",
                        "avdd": "avdd", "avss": "0"},
    "readout_ota": {"in_p": "in_p", "in_n": "in_n", "out_p": "out_p", "out_n": "out_n", "vocm": "vocm",
                    "ibias": "ibias", "avdd": "avdd", "avss": "0"},
}

SWEEP = {"points": 100, "start": 1.0, "stop": 1e9}
TOP = 13e6    # loop gain reported at the oscillation frequency

DATA = "loop.raw"
TIMEOUT = 600

ELEMENT = re.compile(r"[a-z]", re.IGNORECASE)


# SPLICE
def piece_of(node, net):
    """True for the net itself and for the pieces that RC extraction splits from it (NET__ and any suffix)."""
    node, net = node.lower(), net.lower()
    return node == net or re.fullmatch(re.escape(net) + r"__.+", node) is not None


def names_in(lines, circuit):
    return {token.lower() for line in lines[circuit.start:circuit.end] for token in line.split()}


@dataclass(frozen=True)
class Move:
    chain: tuple    # line index of each instance passed on the way down from the cell
    line: int
    position: int
    name: str


def carriers(lines, table, cell, gate, drain, models):
    """Every device that carries the correction, found in the cell and in the subcircuits it instantiates.

    A device counts when its model is one of models, its gate is on gate and
    one of its channel terminals is on drain. An X line whose model is a
    subcircuit of the netlist, and not one of models, is followed into that
    subcircuit with its nodes mapped onto the ports. Inner nets of an instance
    get the instance's path, so they never pass for a net of the cell.
    """
    moves = []

    def visit(circuit, nets, chain, path, stack):
        def net(node):
            return nets.get(node.lower(), ".".join(path + [node]))

        for index in range(circuit.start + 1, circuit.end):
            line = lines[index]
            if not line or line.startswith(("*", ".")):
                continue
            if not ELEMENT.match(line):
                raise LoopError(f"unreadable line in {circuit.name}: {line[:60]!r}")
            tokens = line.split()
            if tokens[0][0].lower() not in "xm":
                continue
            nodes, model, _ = terminals(tokens)
            name = ".".join(path + [tokens[0]])

            if model.lower() in models:
                if len(nodes) != 4:
                    raise LoopError(f"{name}: a {model} needs 4 nodes, found {len(nodes)}")
                if not piece_of(net(nodes[1]), gate):
                    continue
                on_drain = [position for position in (0, 2) if piece_of(net(nodes[position]), drain)]
                if len(on_drain) == 2:
                    raise LoopError(f"{name}: both channel terminals are on {drain}")
                if on_drain:
                    moves.append(Move(chain, index, 1 + on_drain[0], name))
                continue

            if tokens[0][0].lower() != "x" or model.lower() not in table:
                continue
            inner = one(table, model)
            if inner.name.lower() in stack:
                raise LoopError(f"{name}: subcircuit {inner.name} instantiates itself")
            if len(nodes) != len(inner.ports):
                raise LoopError(f"{name}: subcircuit {inner.name} has {len(inner.ports)} ports, "
                                f"found {len(nodes)} nodes")
            mapped = {port.lower(): net(node) for port, node in zip(inner.ports, nodes)}
            visit(inner, mapped, chain + (index,), path + [tokens[0]], stack | {inner.name.lower()})

    top = one(table, cell)
    visit(top, {}, (), [], {top.name.lower()})
    return moves


@dataclass(frozen=True)
class Spliced:
    text: str
    ports: list
    moved: list


def splice(text, cell, gate, drain, count, models, joined=JOINED):
    """The cell's netlist with the drains that carry the correction moved to a node of their own.

    The joined node and the drain net become ports of the cell, so a bench can
    place the probe between them. A device found inside an instance is moved in
    a copy of its subcircuit that takes the joined node as one more port, and
    only the instances on the way down use the copies, so other instances of
    the same subcircuit stay as drawn.
    """
    if count < 1:
        raise LoopError(f"expected count must be 1 or more, got {count}")
    models = {model.lower() for model in models}
    lines = logical_lines(text)
    table = subcircuits(lines)
    top = one(table, cell)
    if not top.ports:
        raise LoopError(f"subcircuit {cell} has no ports")
    if joined.lower() in names_in(lines, top):
        raise LoopError(f"subcircuit {cell} already uses the name {joined}")

    # The probe lands on the drain net itself, so RC pieces alone will not do
    if drain.lower() not in names_in(lines, top):
        raise LoopError(f"subcircuit {cell} has no node named {drain}, only pieces of it or none")

    moves = carriers(lines, table, cell, gate, drain, models)
    if len(moves) != count:
        found = ", ".join(move.name for move in moves) if moves else "none"
        raise LoopError(f"expected {count} drains on {drain} with gate {gate} in {cell}, found {len(moves)} ({found})")

    taken = set(table)
    copies = []

    def fresh(base):
        for suffix in [""] + [f"_{number}" for number in range(2, len(taken) + 3)]:
            if (base + suffix).lower() not in taken:
                taken.add((base + suffix).lower())
                return base + suffix
        raise LoopError(f"no free name for a copy of {base}")

    def rewrite(circuit, chain, name, ports):
        body = []
        for index in range(circuit.start + 1, circuit.end):
            line = lines[index]
            here = [move for move in moves if move.chain == chain and move.line == index]
            below = [move for move in moves if move.chain[:len(chain) + 1] == chain + (index,)]
            if here:
                tokens = line.split()
                tokens[here[0].position] = joined
                line = " ".join(tokens)
            elif below:
                tokens = line.split()
                _, model, position = terminals(tokens)
                inner = one(table, model)
                if joined.lower() in names_in(lines, inner):
                    raise LoopError(f"subcircuit {inner.name} already uses the name {joined}")
                copy = fresh(f"{inner.name}_{joined}")
                copies.append(rewrite(inner, chain + (index,), copy, inner.ports + [joined]))
                line = " ".join(tokens[:position] + [joined, copy] + tokens[position + 1:])
            body.append(line)
        header = lines[circuit.start].split()
        ends = lines[circuit.end].split()
        if len(ends) > 1:
            ends[1] = name
        return [" ".join([header[0], name, *ports, *circuit.tail])] + body + [" ".join(ends)]

    new_ports = top.ports + [joined] + ([] if any(port.lower() == drain.lower() for port in top.ports) else [drain])
    rewritten = rewrite(top, (), top.name, new_ports)
    spliced = lines[:top.start] + rewritten + [line for copy in copies for line in [""] + copy] + lines[top.end + 1:]
    return Spliced("\n".join(spliced) + "\n", new_ports, [move.name for move in moves])


def expected(design, primitives):
    """Gate net, drain net, finger count and models of the devices that carry the CMFB's output correction.

    The count is the fingers per side of the pair, or the output fingers of the
    mirror, that the block's role of that name draws.
    """
    if design.name not in CORRECTION:
        raise LoopError(f"no correction path is known for block {design.name}")
    path = CORRECTION[design.name]
    role = path["role"]
    if role not in design.primitives:
        raise LoopError(f"{design.name}: no primitive role {role}")
    primitive = primitives[design.primitives[role]]
    if primitive.kind not in CARRIERS:
        article = "an" if primitive.kind[0] in "aeiou" else "a"
        raise LoopError(f"{design.name}: {role} must be one of {', '.join(CARRIERS)}, "
                        f"but {primitive.name} is {article} {primitive.kind}")
    return path["gate"], path["drain"], getattr(primitive, CARRIERS[primitive.kind]), {primitive.model}


# MARGINS
@dataclass(frozen=True)
class Margins:
    pm_deg: float
    ugf_hz: float
    gain_top_db: float
    dc_gain_db: float


def _interpolate(frequency, values, target):
    logs = numpy.log10(frequency)
    return float(numpy.interp(numpy.log10(target), logs, values))


def margins(frequency, loop, top=TOP):
    """Phase margin, crossover and loop gain at top of a loop gain T sampled on a rising grid.

    The margin is the least of 180 + phase over every 0 dB crossing, and the
    crossover is the highest of them. The phase starts from its value at the
    lowest frequency, taken within +-180 degrees.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 2:
        raise LoopError("frequency and loop gain must be rows of the same length, two points or more")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(loop))):
        raise LoopError("loop gain or frequency is not finite")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise LoopError("frequencies must be positive and rising")
    if numpy.any(loop == 0):
        raise LoopError("loop gain is exactly zero at some frequency")
    if not frequency[0] < top < frequency[-1]:
        raise LoopError(f"{top:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")

    gain = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    phase -= 360 * numpy.round(phase[0] / 360)
    if gain[0] <= 0:
        raise LoopError(f"loop gain is {gain[0]:.2f} dB at {frequency[0]:g} Hz, so it never crosses 0 dB")
    if abs(phase[0]) >= 90:
        raise LoopError(f"loop phase is {phase[0]:.1f} degrees at {frequency[0]:g} Hz, so the loop is positive")
    if gain[-1] >= 0:
        raise LoopError(f"loop gain is still {gain[-1]:.2f} dB at {frequency[-1]:g} Hz")

    crossings = []
    for index in numpy.flatnonzero((gain[:-1] >= 0) != (gain[1:] >= 0)):
        fraction = gain[index] / (gain[index] - gain[index + 1])
        logs = numpy.log10(frequency[index:index + 2])
        crossing = 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((crossing, 180 + angle))
    return Margins(
        pm_deg=min(margin for _, margin in crossings),
        ugf_hz=max(crossing for crossing, _ in crossings),
        gain_top_db=_interpolate(frequency, gain, top),
        dc_gain_db=float(gain[0]),
    )


def read_data(path, vector="loop"):
    """Frequency and complex loop gain from the ngspice raw file of one AC plot holding the named vector."""
    try:
        waves = spice.read_raw(path, "AC Analysis", ("frequency", vector))
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    frequency, loop = (numpy.asarray(waves[name], dtype=complex) for name in ("frequency", vector))
    if numpy.any(frequency.imag != 0):
        raise LoopError(f"{path}: the frequency is not real")
    return frequency.real, loop


# DECK AND RUN
def sweep_points(sweep):
    """Points of an AC sweep by decade from start to stop, both ends included."""
    return round(sweep["points"] * numpy.log10(sweep["stop"] / sweep["start"])) + 1


def deck(cell, ports, header, netlist, nominal, design, drain, joined=JOINED, data=DATA):
    """Probe deck for the spliced cell, its ports mapped to bench nodes.

    nominal is the block's link, or None for a block that has none.
    """
    if design.name not in BENCH_NODES:
        raise LoopError(f"no probe bench is known for block {design.name}")
    nodes = dict(BENCH_NODES[design.name], **{joined: joined, drain: drain})
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise LoopError(f"ports of {cell} with no bench node: {', '.join(unknown)}")
    values = {"ibias": design.ibias, "vcm_ref": design.vcm_ref, "vocm": design.vocm, "cload": benches.LOAD}
    if nominal is not None:
        values.update(link=link.netlist(nominal, c1="{c1}", c2="{c2}"), c1=nominal.c1, c2=nominal.c2)
    template = schematic.environment(benches.BENCHES / design.name).get_template("cmfb_loop.sp.j2")
    return template.render(
        cell=cell, ports=[nodes[port] for port in ports], header=header, netlist=netlist,
        joined=joined, drain=drain, data=data, **values, **SWEEP)


def simulate(text, folder):
    """Run a probe deck in folder and return its frequency and loop gain."""
    folder = Path(folder)
    data = folder / DATA
    if data.exists():
        data.unlink()
    try:
        output = spice.batch(folder, "cmfb_loop.sp", text, TIMEOUT)
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    word = spice.alarm(output)
    if word:
        raise LoopError(f"ngspice reported {word}, see {folder / 'ngspice.log'}")
    frequency, loop = read_data(data)
    points = sweep_points(SWEEP)
    if len(frequency) != points:
        raise LoopError(f"{data}: {len(frequency)} points, expected {points}")
    return frequency, loop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.cmfb_loop",
                                     description="Splice the CMFB probe into signoff's netlist and print the loop margins.")
    benches.design_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        primitives, design, links = benches.load_design(arguments)
        netlist = Path(benches.environment_value("SIGNOFF_NETLIST"))
        header = Path(benches.environment_value("SIGNOFF_HEADER"))
        folder = Path(benches.environment_value("SIGNOFF_DIR"))
        try:
            text = netlist.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LoopError(f"cannot read {netlist}: {error}") from None
        if not header.is_file():
            raise LoopError(f"no header at {header}")

        gate, drain, count, models = expected(design, primitives)
        joined = CORRECTION[design.name]["joined"]
        spliced = splice(text, design.name, gate, drain, count, models, joined)
        (folder / "spliced.spice").write_text(spliced.text)
        text = deck(design.name, spliced.ports, header.resolve(), (folder / "spliced.spice").resolve(),
                    links[design.link] if design.link else None, design, drain, joined)
        frequency, loop = simulate(text, folder)
        result = margins(frequency, loop)
    except (params.ParameterError, link.LinkError, benches.BenchError, LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"moved {len(spliced.moved)} drains to {joined}: {' '.join(spliced.moved)}")
    print(f"pm_deg = {result.pm_deg:.6g}")
    print(f"ugf_mhz = {result.ugf_hz / 1e6:.6g}")
    print(f"gain_13mhz_db = {result.gain_top_db:.6g}")
    print(f"dc_gain_db = {result.dc_gain_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
