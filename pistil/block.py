import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path


from pistil import params, schematic

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "blocks"

# Tables of a block's sizing file
# [layout] is the floorplan, read by pistil.block_layout
TABLES = ("kit", "name", "conditions", "primitives", "layout")


@dataclass(frozen=True)
class Block:
    name: str
    kit: str
    parts: dict    # role: Primitive
    ibias: float
    link: str = ""         # oscillator core only
    vcm_ref: float = 0.0   # oscillator core only
    vocm: float = 0.0      # read-out OTA only

    @property
    def primitives(self):
        """Primitive name of each role."""
        return {role: part.name for role, part in self.parts.items()}

    def sizes(self):
        """Distinct (device, w, l) of the block's transistors."""
        return sorted({(part.device, part.w, part.l) for part in self.parts.values()
                       if part.kind in params.TRANSISTOR_KINDS})


def instance(role):
    """Name of a role's instance in the block's schematic."""
    return f"X{role}"


# What each block's template draws: every role with the kind and ports that its
# instance line assumes, in the primitive's port order
STRUCTURE = {
    "oscillator_core": {
        "pair": ("pair", ("d1", "d2", "g1", "g2", "s", "b")),
        "tail": ("mirror", ("ref", "out", "s", "b")),
        "loads": ("mirror", ("ref", "out", "out2", "s", "b")),
        "a1_pair": ("pair", ("d1", "d2", "g1", "g2", "s", "b")),
        "a1_tail": ("array", ("d", "g", "s", "b")),
        "bias_resistor": ("res_string", ("r1p", "r1n", "b")),
        "bias_cap": ("cap_array", ("top1", "bottom", "b")),
        "sense": ("res_string", ("r1p", "r1n", "r2p", "r2n", "b")),
        "bypass": ("cap_array", ("top1", "top2", "bottom", "b")),
        "filter": ("cap_array", ("top1", "bottom", "b")),
    },
    "readout_ota": {
        "bias": ("mirror", ("ref", "out", "out2", "s", "b")),
        "pair": ("pair", ("d1", "d2", "g1", "g2", "s", "b")),
        "fold": ("mirror", ("ref", "out", "out2", "s", "b")),
        "cascode_p": ("array", ("d", "g", "s", "b")),
        "cascode_n": ("array", ("d", "g", "s", "b")),
        "sink_p": ("cascode", ("d", "g_cas", "g", "s", "b")),
        "sink_n": ("cascode", ("d", "g_cas", "g", "s", "b")),
        "trim_p": ("cascode", ("d", "g_cas", "g", "s", "b")),
        "trim_n": ("cascode", ("d", "g_cas", "g", "s", "b")),
        "casn_source": ("array", ("d", "g", "s", "b")),
        "casn_diode": ("array", ("d", "g", "s", "b")),
        "casp_sink": ("array", ("d", "g", "s", "b")),
        "casp_diode": ("array", ("d", "g", "s", "b")),
        "sense": ("res_string", ("r1p", "r1n", "r2p", "r2n", "b")),
        "sense_cap": ("cap_array", ("top1", "top2", "bottom", "b")),
        "a2_pair": ("pair", ("d1", "d2", "g1", "g2", "s", "b")),
        "a2_tail": ("array", ("d", "g", "s", "b")),
        "a2_load": ("mirror", ("ref", "out", "s", "b")),
        "cmfb_diode": ("array", ("d", "g", "s", "b")),
        "cin_p": ("cap_array", ("top1", "bottom", "b")),
        "cin_n": ("cap_array", ("top1", "bottom", "b")),
        "cf_p": ("cap_array", ("top1", "bottom", "b")),
        "cf_n": ("cap_array", ("top1", "bottom", "b")),
        "rb": ("res_string", ("r1p", "r1n", "r2p", "r2n", "b")),
    },
}

# Cells drawn around a block from roles of its own sizing file, each with those roles
OUTER = {"readout_ota": {"readout_buffer": ("cin_p", "cin_n", "cf_p", "cf_n", "rb")}}

# Operating conditions of each block's benches: name and whether it is a number
CONDITIONS = {
    "oscillator_core": {"link": False, "vcm_ref": True, "ibias": True},
    "readout_ota": {"vocm": True, "ibias": True},
}


def _number(path, table, key):
    where = f"{path}: conditions.{key}"
    if key not in table:
        raise params.ParameterError(f"{where}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise params.ParameterError(f"{where}: expected a finite number, got {value!r}")
    try:
        number = float(value)
    except OverflowError:
        raise params.ParameterError(f"{where}: expected a finite number, got an integer of "
                                    f"{len(str(abs(value)))} digits") from None
    if not math.isfinite(number):
        raise params.ParameterError(f"{where}: expected a finite number, got {value!r}")
    if number <= 0:
        raise params.ParameterError(f"{where}: must be positive, got {value}")
    return number


def check(block, primitives):
    """Hold a block to what its template draws: every role, nothing more, each of its kind and ports."""
    roles = STRUCTURE.get(block.name)
    if roles is None:
        raise params.ParameterError(f"{block.name}: no block of that name, expected one of {sorted(STRUCTURE)}")
    if set(block.primitives) != set(roles):
        missing, extra = sorted(set(roles) - set(block.primitives)), sorted(set(block.primitives) - set(roles))
        raise params.ParameterError(f"{block.name}: primitives differ from the schematic's roles "
                                    f"(missing {missing}, not drawn {extra})")
    for role, (kind, ports) in roles.items():
        primitive = block.parts[role]
        name = primitive.name
        if primitives.primitives.get(name) != primitive:
            raise params.ParameterError(f"{block.name}: primitives.{role} names {name!r}, "
                                        f"which the primitive parameter set does not hold as sized")
        if primitive.kind != kind:
            raise params.ParameterError(f"{block.name}: primitives.{role} must be a {kind}, "
                                        f"but {name} is a {primitive.kind}")
        if primitive.ports != ports:
            raise params.ParameterError(f"{block.name}: primitives.{role} must have the ports {' '.join(ports)}, "
                                        f"but {name} has {' '.join(primitive.ports)}")


def load(path, primitives):
    """Read and check a block's sizing against the primitive parameter set it names."""
    path = Path(path)
    data = params.read_toml(path)

    unknown = sorted(set(data) - set(TABLES))
    if unknown:
        raise params.ParameterError(f"{path}: unknown table(s) {', '.join(unknown)}; every device is a primitive "
                                    f"named in [primitives]")
    if data.get("kit") != params.KIT:
        raise params.ParameterError(f"{path}: kit {data.get('kit')!r} is not supported, only {params.KIT!r}")
    name = data.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise params.ParameterError(f"{path}: expected a cell name, got {name!r}")
    used = data.get("primitives")
    if not isinstance(used, dict) or not used:
        raise params.ParameterError(f"{path}: no [primitives] table")
    for role, primitive in used.items():
        if not isinstance(primitive, str) or primitive not in primitives.primitives:
            raise params.ParameterError(f"{path}: primitives.{role} names {primitive!r}, "
                                        f"which the primitive parameter set does not hold")

    if name not in CONDITIONS:
        raise params.ParameterError(f"{name}: no block of that name, expected one of {sorted(CONDITIONS)}")
    conditions = data.get("conditions")
    if not isinstance(conditions, dict):
        raise params.ParameterError(f"{path}: no [conditions] table")
    fields = CONDITIONS[name]
    unknown = sorted(set(conditions) - set(fields))
    if unknown:
        raise params.ParameterError(f"{path}: conditions: unknown field(s) {', '.join(unknown)}")
    values = {}
    for key, numeric in fields.items():
        if numeric:
            values[key] = _number(path, conditions, key)
            continue
        text = conditions.get(key)
        if not isinstance(text, str) or not text:
            raise params.ParameterError(f"{path}: conditions.{key}: expected the name of a link, got {text!r}")
        values[key] = text

    result = Block(name=name, kit=data["kit"], parts={role: primitives[primitive] for role, primitive in used.items()},
                   **values)
    check(result, primitives)
    return result


def _subcircuit(cell, block, roles):
    values = {"name": cell, "ota": block.name, "primitives": {role: block.primitives[role] for role in roles}}
    return schematic.environment(TEMPLATES).get_template(f"{cell}.spice.j2").render(values)


def render_cells(block, primitives):
    """Netlist text of the block and of each cell drawn around it, keyed by cell name.

    Each text holds its subcircuit, the block's when it is an outer cell, and
    every primitive subcircuit that they instantiate, each once.
    """
    check(block, primitives)
    outer = OUTER.get(block.name, {})
    taken = {role for roles in outer.values() for role in roles}
    own = [role for role in block.primitives if role not in taken]
    texts = {}
    for cell, roles in [(block.name, own)] + list(outer.items()):
        blocks = [_subcircuit(cell, block, roles)]
        used = roles
        if cell != block.name:
            blocks.append(_subcircuit(block.name, block, own))
            used = list(roles) + own
        names = dict.fromkeys(block.primitives[role] for role in used)
        texts[cell] = "\n".join(blocks + [schematic.render(primitives[name]) for name in names])
    return texts


def render(block, primitives):
    """The block's subcircuit, followed by every primitive subcircuit it instantiates, each once."""
    return render_cells(block, primitives)[block.name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.block", description="Render a block schematic.")
    parser.add_argument("block", type=Path, help="block sizing (TOML)")
    parser.add_argument("primitives", type=Path, help="primitive parameter set (TOML)")
    parser.add_argument("outdir", type=Path, help="folder for CELL.spice, one for each cell")
    arguments = parser.parse_args(argv)
    try:
        primitives = params.load(arguments.primitives)
        block = load(arguments.block, primitives)
        texts = render_cells(block, primitives)
    except params.ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.outdir.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (arguments.outdir / f"{cell}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
