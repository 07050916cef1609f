import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path


from pistil import params, schematic

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "blocks"

# Kit resistors and capacitors used before their primitives exist, with the
# least and greatest drawn sizes in um of the kit's device generators
RESISTORS = {"res_xhigh_po_0p35": {"model": "sky130_fd_pr__res_xhigh_po_0p35", "lmin": 0.5}}
CAPACITORS = {"cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1", "min": 2.0, "max": 30.0}}

# Largest finger, segment or unit count of one group
MAX_COUNT = 1000


@dataclass(frozen=True)
class Transistors:
    device: str
    model: str
    w: float
    l: float
    fingers: int


@dataclass(frozen=True)
class Resistors:
    device: str
    model: str
    l: float
    segments: int


@dataclass(frozen=True)
class Capacitors:
    device: str
    model: str
    w: float
    l: float
    units: int


@dataclass(frozen=True)
class Block:
    name: str
    kit: str
    primitives: dict
    groups: dict
    link: str
    vcm_ref: float
    ibias: float

    def sizes(self):
        """Distinct (device, w, l) of the block's own transistors."""
        return sorted({(g.device, g.w, g.l) for g in self.groups.values() if isinstance(g, Transistors)})


# What each block's template draws: primitive roles with their kind, and device groups
STRUCTURE = {
    "oscillator_core": {
        "primitives": {"pair": "pair", "tail": "mirror"},
        "groups": {"load": Transistors, "diode": Transistors, "a1_pair": Transistors, "a1_tail": Transistors,
                   "bias_filter": Resistors, "sense": Resistors, "bypass": Capacitors, "filter": Capacitors},
    },
}


def _number(where, table, key, whole=False):
    if key not in table:
        raise params.ParameterError(f"{where}: missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise params.ParameterError(f"{where}.{key}: expected a finite number, got {value!r}")
    if whole:
        if value != int(value) or not 1 <= value <= MAX_COUNT:
            raise params.ParameterError(f"{where}.{key}: expected a whole number from 1 to {MAX_COUNT}, got {value!r}")
        return int(value)
    if value <= 0:
        raise params.ParameterError(f"{where}.{key}: size must be positive, got {value}")
    return float(value)


def _only(where, table, fields):
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise params.ParameterError(f"{where}: unknown field(s) {', '.join(unknown)}")


def _group(where, table):
    if not isinstance(table, dict):
        raise params.ParameterError(f"{where}: expected a table, got {table!r}")
    device = table.get("device")
    if device in params.DEVICES and params.DEVICES[device]["type"] in ("n", "p"):
        _only(where, table, ("device", "w", "l", "fingers"))
        limits = params.DEVICES[device]
        group = Transistors(device, limits["model"], _number(where, table, "w"), _number(where, table, "l"),
                            _number(where, table, "fingers", whole=True))
        if group.w < limits["wmin"] or group.l < limits["lmin"]:
            raise params.ParameterError(f"{where}: {group.w}/{group.l} um is below the device minimum of "
                                        f"{limits['wmin']}/{limits['lmin']} um")
        return group
    if device in RESISTORS:
        _only(where, table, ("device", "l", "segments"))
        limits = RESISTORS[device]
        group = Resistors(device, limits["model"], _number(where, table, "l"), _number(where, table, "segments", whole=True))
        if group.l < limits["lmin"]:
            raise params.ParameterError(f"{where}.l: {group.l} um is below the device minimum of {limits['lmin']} um")
        return group
    if device in CAPACITORS:
        _only(where, table, ("device", "w", "l", "units"))
        limits = CAPACITORS[device]
        group = Capacitors(device, limits["model"], _number(where, table, "w"), _number(where, table, "l"),
                           _number(where, table, "units", whole=True))
        for side in (group.w, group.l):
            if not limits["min"] <= side <= limits["max"]:
                raise params.ParameterError(f"{where}: side {side} um is outside the device's "
                                            f"{limits['min']} to {limits['max']} um")
        return group
    known = sorted(set(params.DEVICES) | set(RESISTORS) | set(CAPACITORS))
    raise params.ParameterError(f"{where}.device: unknown device {device!r}, expected one of {known}")


def check(block, primitives):
    """Hold a block to what its template draws: every role and group, nothing more, each of its kind."""
    structure = STRUCTURE.get(block.name)
    if structure is None:
        raise params.ParameterError(f"{block.name}: no block of that name, expected one of {sorted(STRUCTURE)}")
    roles = structure["primitives"]
    if set(block.primitives) != set(roles):
        raise params.ParameterError(f"{block.name}: primitives must give exactly {sorted(roles)}, "
                                    f"got {sorted(block.primitives)}")
    for role, kind in roles.items():
        name = block.primitives[role]
        if name not in primitives.primitives:
            raise params.ParameterError(f"{block.name}: primitives.{role} names {name!r}, "
                                        f"which the primitive parameter set does not hold")
        if primitives[name].kind != kind:
            raise params.ParameterError(f"{block.name}: primitives.{role} must be a {kind}, "
                                        f"but {name} is a {primitives[name].kind}")
    groups = structure["groups"]
    if set(block.groups) != set(groups):
        missing, extra = sorted(set(groups) - set(block.groups)), sorted(set(block.groups) - set(groups))
        raise params.ParameterError(f"{block.name}: device groups differ from the schematic's "
                                    f"(missing {missing}, not drawn {extra})")
    for group, kind in groups.items():
        if not isinstance(block.groups[group], kind):
            raise params.ParameterError(f"{block.name}.{group}: expected {kind.__name__.lower()}, "
                                        f"got {block.groups[group].device}")


def load(path, primitives):
    """Read and check a block's sizing against the primitive parameter set it names."""
    path = Path(path)
    data = params.read_toml(path)

    if data.get("kit") != params.KIT:
        raise params.ParameterError(f"{path}: kit {data.get('kit')!r} is not supported, only {params.KIT!r}")
    name = data.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise params.ParameterError(f"{path}: expected a cell name, got {name!r}")
    used = data.get("primitives")
    if not isinstance(used, dict) or not used:
        raise params.ParameterError(f"{path}: no [primitives] table")
    for role, primitive in used.items():
        if primitive not in primitives.primitives:
            raise params.ParameterError(f"{path}: primitives.{role} names {primitive!r}, "
                                        f"which the primitive parameter set does not hold")

    conditions = data.get("conditions")
    if not isinstance(conditions, dict):
        raise params.ParameterError(f"{path}: no [conditions] table")
    _only("conditions", conditions, ("link", "vcm_ref", "ibias"))
    link = conditions.get("link")
    if not isinstance(link, str) or not link:
        raise params.ParameterError(f"conditions.link: expected the name of a link, got {link!r}")

    groups = {key: _group(key, table) for key, table in data.items() if key not in ("kit", "name", "primitives", "conditions")}
    if not groups:
        raise params.ParameterError(f"{path}: no device groups")
    result = Block(name=name, kit=data["kit"], primitives=dict(used), groups=groups, link=link,
                   vcm_ref=_number("conditions", conditions, "vcm_ref"),
                   ibias=_number("conditions", conditions, "ibias"))
    check(result, primitives)
    return result


def render(block, primitives):
    """The block's subcircuit, followed by every primitive subcircuit it instantiates."""
    check(block, primitives)
    values = {"name": block.name, "primitives": block.primitives}
    values.update(block.groups)
    text = schematic.environment(TEMPLATES).get_template(f"{block.name}.spice.j2").render(values)
    for primitive in dict.fromkeys(block.primitives.values()):
        text += "\n" + schematic.render(primitives[primitive])
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.block", description="Render a block schematic.")
    parser.add_argument("block", type=Path, help="block sizing (TOML)")
    parser.add_argument("primitives", type=Path, help="primitive parameter set (TOML)")
    parser.add_argument("outdir", type=Path, help="folder for CELL.spice")
    arguments = parser.parse_args(argv)
    try:
        primitives = params.load(arguments.primitives)
        block = load(arguments.block, primitives)
        text = render(block, primitives)
    except params.ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.outdir.mkdir(parents=True, exist_ok=True)
    (arguments.outdir / f"{block.name}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
