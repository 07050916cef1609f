import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pistil import placement

KIT = "sky130A"

# Least drawn width and length in um, from the kit's device generators
DEVICES = {
    "nfet_g5v0d10v5": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "wmin": 0.42, "lmin": 0.5, "type": "n"},
    "pfet_g5v0d10v5": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "wmin": 0.42, "lmin": 0.5, "type": "p"},
}

RINGS = ("p", "n")

PORTS = {
    "pair": ("d1", "d2", "g1", "g2", "s", "b"),
    "mirror": ("ref", "out", "s", "b"),
    "guard_ring": ("ring",),
}


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Primitive:
    name: str
    kind: str
    ring: str
    device: str = ""
    w: float = 0.0
    l: float = 0.0
    fingers: int = 0
    ref_fingers: int = 0
    out_fingers: int = 0
    rows: int = 0
    dummies: int = 0
    inner_width: float = 0.0
    inner_height: float = 0.0

    @property
    def ports(self):
        return PORTS[self.kind]

    @property
    def model(self):
        return DEVICES[self.device]["model"]

    @property
    def counts(self):
        """Fingers of each matched device, keyed by pattern letter."""
        if self.kind == "pair":
            return {"A": self.fingers, "B": self.fingers}
        if self.kind == "mirror":
            return {"R": self.ref_fingers, "O": self.out_fingers}
        return {}


@dataclass(frozen=True)
class ParameterSet:
    kit: str
    primitives: dict

    def __getitem__(self, name):
        return self.primitives[name]

    def sizes(self):
        """Distinct (device, w, l) over the set, for the operating-point sweep."""
        return sorted({(p.device, p.w, p.l) for p in self.primitives.values() if p.device})


FIELDS = {
    "pair": {"device": str, "w": float, "l": float, "fingers": int, "rows": int, "dummies": int, "ring": str},
    "mirror": {"device": str, "w": float, "l": float, "ref_fingers": int, "out_fingers": int,
               "rows": int, "dummies": int, "ring": str},
    "guard_ring": {"ring": str, "inner_width": float, "inner_height": float},
}


def _field(name, table, key, kind):
    if key not in table:
        raise ParameterError(f"{name}: missing field '{key}'")
    value = table[key]
    if kind is str:
        if not isinstance(value, str) or not value:
            raise ParameterError(f"{name}.{key}: expected a name, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}.{key}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name}.{key}: expected a finite number, got {value!r}")
    if kind is int and value != int(value):
        raise ParameterError(f"{name}.{key}: expected a whole number, got {value!r}")
    if kind is int:
        value = int(value)
    else:
        value = float(value)
    return value


def _primitive(name, table):
    if not isinstance(table, dict):
        raise ParameterError(f"{name}: expected a table, got {table!r}")
    kind = table.get("kind")
    if kind not in FIELDS:
        raise ParameterError(f"{name}: unknown or missing kind {kind!r}, expected one of {sorted(FIELDS)}")
    fields = FIELDS[kind]
    unknown = sorted(set(table) - set(fields) - {"kind"})
    if unknown:
        raise ParameterError(f"{name}: unknown field(s) {', '.join(unknown)}")
    values = {key: _field(name, table, key, cast) for key, cast in fields.items()}

    if values["ring"] not in RINGS:
        raise ParameterError(f"{name}.ring: expected 'p' or 'n', got {values['ring']!r}")
    for key in ("w", "l", "inner_width", "inner_height"):
        if key in values and values[key] <= 0:
            raise ParameterError(f"{name}.{key}: size must be positive, got {values[key]}")
    for key in ("fingers", "ref_fingers", "out_fingers", "rows"):
        if key in values and values[key] < 1:
            raise ParameterError(f"{name}.{key}: must be 1 or more, got {values[key]}")
    if "dummies" in values and values["dummies"] < 1:
        raise ParameterError(f"{name}.dummies: every row needs a dummy at each end, got {values['dummies']}")

    if "device" in values:
        device = DEVICES.get(values["device"])
        if device is None:
            raise ParameterError(f"{name}.device: unknown device {values['device']!r}, expected one of {sorted(DEVICES)}")
        if values["w"] < device["wmin"]:
            raise ParameterError(f"{name}.w: {values['w']} um is below the device minimum of {device['wmin']} um")
        if values["l"] < device["lmin"]:
            raise ParameterError(f"{name}.l: {values['l']} um is below the device minimum of {device['lmin']} um")
        ring = "p" if device["type"] == "n" else "n"
        if values["ring"] != ring:
            raise ParameterError(f"{name}.ring: a {values['device']} sits in a '{ring}' ring, got {values['ring']!r}")

    if kind == "pair" and values["fingers"] % values["rows"]:
        raise ParameterError(f"{name}: {values['fingers']} fingers do not split evenly over {values['rows']} rows")
    if kind == "mirror":
        total = values["ref_fingers"] + values["out_fingers"]
        if total % values["rows"]:
            raise ParameterError(f"{name}: {total} units do not split evenly over {values['rows']} rows")

    primitive = Primitive(name=name, kind=kind, **values)
    try:
        placement.rows_for(primitive)
    except ValueError as error:
        raise ParameterError(f"{name}: fingers cannot be placed ({error})") from None
    return primitive


def read_toml(path, error=ParameterError, what="parameter file"):
    """The tables of a TOML file, or the given error for a missing or unreadable one."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as reason:
        raise error(f"{path}: not readable as TOML ({reason})") from None


def load(path):
    """Read and check a primitive parameter set; raise ParameterError on any fault."""
    path = Path(path)
    data = read_toml(path)

    kit = data.get("kit")
    if kit != KIT:
        raise ParameterError(f"{path}: kit {kit!r} is not supported, only {KIT!r}")

    primitives = {}
    for name, table in data.items():
        if name == "kit":
            continue
        primitives[name] = _primitive(name, table)
    if not primitives:
        raise ParameterError(f"{path}: no primitives")
    return ParameterSet(kit=kit, primitives=primitives)
