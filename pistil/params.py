import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pistil import placement

KIT = "sky130A"

# Drawn size limits in um, from the kit's device generators
DEVICES = {
    "nfet_g5v0d10v5": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "wmin": 0.42, "lmin": 0.5, "type": "n"},
    "pfet_g5v0d10v5": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "wmin": 0.42, "lmin": 0.5, "type": "p"},
    "cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1", "wmin": 2.0, "lmin": 2.0, "wmax": 30.0, "lmax": 30.0,
                     "type": "cap"},
    "res_xhigh_po_0p35": {"model": "sky130_fd_pr__res_xhigh_po_0p35", "wmin": 0.35, "lmin": 0.5, "type": "res"},
}

# Device types that each kind accepts
KIND_TYPES = {"pair": ("n", "p"), "mirror": ("n", "p"), "cascode": ("n", "p"), "array": ("n", "p"),
              "cap_array": ("cap",), "res_string": ("res",)}

TRANSISTOR_KINDS = ("pair", "mirror", "cascode", "array")

RINGS = ("p", "n")

# Kinds that may leave out the end dummies, because a lone filter capacitor matches nothing
KINDS_WITHOUT_DUMMIES = ("cap_array",)

# Pattern letters of each kind's matched devices
MIRROR_OUTPUTS = ("O", "Q")
CASCODE_LEVELS = ("G", "C")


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
    out2_fingers: int = 0
    l_cascode: float = 0.0
    units: tuple = ()
    segments: int = 0
    strings: int = 0
    right: tuple = ()    # ports that leave the cell on its right-hand side
    both: tuple = ()     # ports with a spine on each side

    @property
    def ports(self):
        if self.kind == "pair":
            return ("d1", "d2", "g1", "g2", "s", "b")
        if self.kind == "mirror":
            return ("ref", "out", "out2", "s", "b") if self.out2_fingers else ("ref", "out", "s", "b")
        if self.kind == "cascode":
            return ("d", "g_cas", "g", "s", "b")
        if self.kind == "array":
            return ("d", "g", "s", "b")
        if self.kind == "cap_array":
            return tuple(f"top{index}" for index in range(1, len(self.units) + 1)) + ("bottom", "b")
        if self.kind == "res_string":
            return tuple(net for index in range(1, self.strings + 1) for net in (f"r{index}p", f"r{index}n")) + ("b",)
        return ("ring",)

    @property
    def model(self):
        return DEVICES[self.device]["model"]

    @property
    def counts(self):
        """Fingers of each matched device, keyed by pattern letter."""
        if self.kind == "pair":
            return {"A": self.fingers, "B": self.fingers}
        if self.kind == "mirror":
            counts = {"R": self.ref_fingers, "O": self.out_fingers}
            if self.out2_fingers:
                counts["Q"] = self.out2_fingers
            return counts
        if self.kind == "cascode":
            return {"G": self.fingers, "C": self.fingers}
        if self.kind == "array":
            return {"A": self.fingers}
        if self.kind == "cap_array":
            return {placement.group_letter(index): count for index, count in enumerate(self.units)}
        if self.kind == "res_string":
            return {placement.group_letter(index): self.segments for index in range(self.strings)}
        return {}


@dataclass(frozen=True)
class ParameterSet:
    kit: str
    primitives: dict

    def __getitem__(self, name):
        return self.primitives[name]

    def named(self, names):
        """The given primitive names, every one of the set when none is given."""
        for name in names:
            if name not in self.primitives:
                raise ParameterError(f"no primitive named {name}")
        return list(names) or list(self.primitives)

    def sizes(self):
        """Distinct (device, w, l) over the set, for the operating-point sweep."""
        sizes = set()
        for primitive in self.primitives.values():
            if primitive.kind in TRANSISTOR_KINDS:
                sizes.add((primitive.device, primitive.w, primitive.l))
            if primitive.kind == "cascode":
                sizes.add((primitive.device, primitive.w, primitive.l_cascode))
        return sorted(sizes)


FIELDS = {
    "pair": {"device": str, "w": float, "l": float, "fingers": int, "rows": int, "dummies": int, "ring": str},
    "mirror": {"device": str, "w": float, "l": float, "ref_fingers": int, "out_fingers": int,
               "rows": int, "dummies": int, "ring": str},
    "cascode": {"device": str, "w": float, "l": float, "l_cascode": float, "fingers": int, "rows": int,
                "dummies": int, "ring": str},
    "array": {"device": str, "w": float, "l": float, "fingers": int, "rows": int, "dummies": int, "ring": str},
    "cap_array": {"device": str, "w": float, "l": float, "units": list, "rows": int, "dummies": int, "ring": str},
    "res_string": {"device": str, "l": float, "segments": int, "strings": int, "dummies": int, "ring": str},
    "guard_ring": {"ring": str, "inner_width": float, "inner_height": float},
}

# Fields that a kind may leave out, with their defaults
OPTIONAL = {"mirror": {"out2_fingers": 0}}

# Kinds whose ports may leave on the right, so that a block can mirror two nets about its axis
SIDED_KINDS = ("pair", "mirror", "cap_array", "res_string")

# Most groups in one cap_array or res_string
MAX_GROUPS = 8


def _field(name, table, key, kind):
    if key not in table:
        raise ParameterError(f"{name}: missing field '{key}'")
    value = table[key]
    if kind is str:
        if not isinstance(value, str) or not value:
            raise ParameterError(f"{name}.{key}: expected a name, got {value!r}")
        return value
    if kind is list:
        if not isinstance(value, list) or not value:
            raise ParameterError(f"{name}.{key}: expected a list of unit counts, got {value!r}")
        return tuple(_field(f"{name}.{key}[{index}]", {"count": item}, "count", int)
                     for index, item in enumerate(value))
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}.{key}: expected a number, got {value!r}")
    try:
        finite = math.isfinite(value)
    except OverflowError:
        raise ParameterError(f"{name}.{key}: expected a finite number, got an integer of {len(str(abs(value)))} "
                             f"digits") from None
    if not finite:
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
    optional = OPTIONAL.get(kind, {})
    sided = {"right"} if kind in SIDED_KINDS else set()
    sided |= {"both"} if kind in ("pair", "mirror") else set()
    unknown = sorted(set(table) - set(fields) - set(optional) - sided - {"kind"})
    if unknown:
        raise ParameterError(f"{name}: unknown field(s) {', '.join(unknown)}")
    values = {key: _field(name, table, key, cast) for key, cast in fields.items()}
    for key, default in optional.items():
        values[key] = _field(name, table, key, int) if key in table else default

    if values["ring"] not in RINGS:
        raise ParameterError(f"{name}.ring: expected 'p' or 'n', got {values['ring']!r}")
    for key in ("w", "l", "l_cascode", "inner_width", "inner_height"):
        if key in values and values[key] <= 0:
            raise ParameterError(f"{name}.{key}: size must be positive, got {values[key]}")
    for key in ("fingers", "ref_fingers", "out_fingers", "rows", "segments", "strings"):
        if key in values and values[key] < 1:
            raise ParameterError(f"{name}.{key}: must be 1 or more, got {values[key]}")
    if values.get("out2_fingers", 0) < 0:
        raise ParameterError(f"{name}.out2_fingers: must be 0 or more, got {values['out2_fingers']}")
    if "units" in values:
        if not 1 <= len(values["units"]) <= MAX_GROUPS:
            raise ParameterError(f"{name}.units: expected 1 to {MAX_GROUPS} capacitors, got {len(values['units'])}")
        if min(values["units"]) < 1:
            raise ParameterError(f"{name}.units: every capacitor needs 1 unit or more, got {list(values['units'])}")
    if values.get("strings", 1) > MAX_GROUPS:
        raise ParameterError(f"{name}.strings: expected 1 to {MAX_GROUPS} strings, got {values['strings']}")
    if "dummies" in values and values["dummies"] < 0:
        raise ParameterError(f"{name}.dummies: must be 0 or more, got {values['dummies']}")
    if "dummies" in values and values["dummies"] < 1 and kind not in KINDS_WITHOUT_DUMMIES:
        raise ParameterError(f"{name}.dummies: every row needs a dummy at each end, got {values['dummies']}")

    if "device" in values:
        device = DEVICES.get(values["device"])
        if device is None:
            raise ParameterError(f"{name}.device: unknown device {values['device']!r}, expected one of {sorted(DEVICES)}")
        if device["type"] not in KIND_TYPES[kind]:
            raise ParameterError(f"{name}.device: a {kind} cannot be drawn from {values['device']}")
        for key, limit in (("w", "wmin"), ("l", "lmin"), ("l_cascode", "lmin")):
            if key in values and values[key] < device[limit]:
                raise ParameterError(f"{name}.{key}: {values[key]} um is below the device minimum of "
                                     f"{device[limit]} um")
        for key, limit in (("w", "wmax"), ("l", "lmax")):
            if key in values and limit in device and values[key] > device[limit]:
                raise ParameterError(f"{name}.{key}: {values[key]} um is above the device maximum of "
                                     f"{device[limit]} um")
        ring = "n" if device["type"] == "p" else "p"
        if values["ring"] != ring:
            raise ParameterError(f"{name}.ring: a {values['device']} sits in a '{ring}' ring, got {values['ring']!r}")

    if kind == "pair" and values["fingers"] % values["rows"]:
        raise ParameterError(f"{name}: {values['fingers']} fingers do not split evenly over {values['rows']} rows")
    if kind in ("cascode", "array") and values["fingers"] % values["rows"]:
        raise ParameterError(f"{name}: {values['fingers']} fingers do not split evenly over {values['rows']} rows")
    if kind == "mirror":
        total = values["ref_fingers"] + values["out_fingers"] + values["out2_fingers"]
        if total % values["rows"]:
            raise ParameterError(f"{name}: {total} units do not split evenly over {values['rows']} rows")
    if kind == "cap_array" and sum(values["units"]) % values["rows"]:
        raise ParameterError(f"{name}: {sum(values['units'])} units do not split evenly over {values['rows']} rows")

    primitive = Primitive(name=name, kind=kind, **values)
    for key in ("right", "both"):
        if key not in table:
            continue
        sided = table[key]
        if not isinstance(sided, list) or not all(isinstance(port, str) for port in sided):
            raise ParameterError(f"{name}.{key}: expected a list of port names, got {sided!r}")
        taken = primitive.right if key == "both" else ()
        wrong = [port for port in sided if port not in primitive.ports or port == "b" or port in taken]
        if wrong or len(set(sided)) != len(sided):
            rest = " that are not in right" if key == "both" else ""
            raise ParameterError(f"{name}.{key}: {sided!r} must name distinct ports of {primitive.ports[:-1]}{rest}")
        primitive = dataclasses.replace(primitive, **{key: tuple(sided)})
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
    # An integer past Python's 4300-digit conversion limit raises a bare ValueError.
    except ValueError as reason:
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
