import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from pistil import drawing
from pistil import params as parameters
from pistil import placement

LIMIT = 10.0           # nm, greatest distance between the centroids of matched groups
ROW_TOLERANCE = 1.0    # nm, y centres this close share a row
ROUNDING = 1e-6        # nm, floating-point noise of the unit conversions

# Device classes that Magic writes, by kind
CLASSES = {"msubckt": "MOS", "rsubckt": "resistor", "csubckt": "capacitor"}

# Lines read for their names or scale, and lines that carry nothing the check needs
READ = ("scale", "port", "node", "substrate", "equiv", "device")
PASSED = ("timestamp", "version", "tech", "style", "resistclasses", "parameters", "attr", "cap", "subcap")

TOKEN = re.compile(r'"[^"]*"|\S+')
INTEGER = re.compile(r"-?\d+$")
NUMBER = re.compile(r"-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CentroidError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str       # MOS, resistor or capacitor
    model: str
    x: float        # centre, um
    y: float
    nets: tuple     # MOS (gate, source, drain), resistor (end, end), capacitor (top, bottom)

    @property
    def dummy(self):
        return len(set(self.nets)) == 1


@dataclass(frozen=True)
class Extraction:
    ports: frozenset
    devices: tuple


@dataclass
class Verdict:
    groups: int
    spread: float    # nm, worst over the device kinds; None with fewer than two groups of every kind
    rows: int
    problems: list
    end_dummies: bool = True    # False for a cell that the parameter set draws without dummies


# EXTRACTION FILE

def _unquote(token, line_number):
    if len(token) < 2 or token[0] != '"' or token[-1] != '"':
        raise CentroidError(f"line {line_number}: expected a quoted name, got {token!r}")
    return token[1:-1]


def _integer(token, line_number):
    if not INTEGER.match(token):
        raise CentroidError(f"line {line_number}: expected a whole number, got {token!r}")
    return int(token)


def _device(tokens, line_number, scale):
    """One device line: class, model, a 1x1 box at the lower-left of the device, parameters, nets."""
    if len(tokens) < 7 or tokens[1] not in CLASSES:
        raise CentroidError(f"line {line_number}: unexpected device line: {' '.join(tokens)}")
    kind, model = CLASSES[tokens[1]], tokens[2]
    x1, y1, x2, y2 = (_integer(token, line_number) for token in tokens[3:7])
    if (x2 - x1, y2 - y1) != (1, 1):
        raise CentroidError(f"line {line_number}: device location is not a unit box")

    index, sizes = 7, {}
    while index < len(tokens) and not tokens[index].startswith('"'):
        name, equals, value = tokens[index].partition("=")
        if not equals or not NUMBER.match(value):
            raise CentroidError(f"line {line_number}: unreadable device parameter {tokens[index]!r}")
        sizes[name] = float(value)
        index += 1

    # Substrate alone, then the gate and each terminal as (net, edge length, attributes)
    rest = tokens[index:]
    if len(rest) < 4 or (len(rest) - 1) % 3:
        raise CentroidError(f"line {line_number}: unexpected device terminals: {' '.join(rest)}")
    gate = _unquote(rest[1], line_number)
    terminals, edges = [], []
    for start in range(1, len(rest), 3):
        if start > 1:
            terminals.append(_unquote(rest[start], line_number))
        edges.append(_integer(rest[start + 1], line_number))

    # The kit's generators draw MOS gates and resistor bodies along y, so a MOS
    # channel is l wide in x and a resistor body l tall.
    if kind == "MOS":
        if len(terminals) != 2 or "l" not in sizes or "w" not in sizes:
            raise CentroidError(f"line {line_number}: a MOS device needs l, w, a source and a drain")
        nets = (gate, terminals[0], terminals[1])
        width, height = sizes["l"], sizes["w"]
    elif kind == "resistor":
        if len(terminals) != 2 or "l" not in sizes:
            raise CentroidError(f"line {line_number}: a resistor needs l and two ends")
        nets = tuple(terminals)
        # Without w, the width is half the edge that the two ends share with the
        # body. Magic books the whole edge on one end when both ends are one net.
        width = sizes.get("w", (edges[1] + edges[2]) / 2)
        if width <= 0:
            raise CentroidError(f"line {line_number}: a resistor with no width")
        height = sizes["l"]
    else:
        if len(terminals) != 1 or "l" not in sizes or "w" not in sizes:
            raise CentroidError(f"line {line_number}: a capacitor needs l, w and one bottom plate")
        nets = (gate, terminals[0])
        width, height = sizes["w"], sizes["l"]

    micron = scale / 100    # the scale line gives centimicrons per unit
    return Device(kind=kind, model=model, x=(x1 + width / 2) * micron, y=(y1 + height / 2) * micron, nets=nets)


def parse_ext(text, source="extraction"):
    """Ports and devices of one flat .ext file; any line that cannot be read is an error."""
    scale, ports, names, aliases, pending = None, [], set(), {}, []
    for line_number, line in enumerate(text.splitlines(), start=1):
        tokens = TOKEN.findall(line)
        if not tokens:
            continue
        keyword = tokens[0]
        try:
            if keyword in PASSED:
                continue
            if keyword == "use":
                raise CentroidError(f"line {line_number}: the cell is not flat, it has a use line")
            if keyword not in READ:
                raise CentroidError(f"line {line_number}: unexpected line: {line.strip()[:80]}")
            if keyword == "scale":
                if scale is not None or len(tokens) != 4 or not all(NUMBER.match(t) for t in tokens[1:]):
                    raise CentroidError(f"line {line_number}: unreadable scale line")
                scale = float(tokens[3])
                if scale <= 0:
                    raise CentroidError(f"line {line_number}: scale must be positive")
            elif keyword == "port":
                if len(tokens) < 7:
                    raise CentroidError(f"line {line_number}: unreadable port line")
                ports.append(_unquote(tokens[1], line_number))
            elif keyword in ("node", "substrate"):
                if len(tokens) < 2:
                    raise CentroidError(f"line {line_number}: unreadable {keyword} line")
                names.add(_unquote(tokens[1], line_number))
            elif keyword == "equiv":
                if len(tokens) != 3:
                    raise CentroidError(f"line {line_number}: unreadable equiv line")
                first, second = (_unquote(token, line_number) for token in tokens[1:])
                aliases[second] = first
                names.update((first, second))
            else:
                pending.append((line_number, tokens))
        except CentroidError as error:
            raise CentroidError(f"{source}: {error}") from None

    if scale is None:
        raise CentroidError(f"{source}: no scale line")

    def canonical(net):
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return net

    devices = []
    for line_number, tokens in pending:
        try:
            device = _device(tokens, line_number, scale)
        except CentroidError as error:
            raise CentroidError(f"{source}: {error}") from None
        unknown = [net for net in device.nets if net not in names]
        if unknown:
            raise CentroidError(f"{source}: line {line_number}: net {unknown[0]!r} is not a node of the cell")
        devices.append(Device(device.kind, device.model, device.x, device.y,
                              tuple(canonical(net) for net in device.nets)))
    return Extraction(ports=frozenset(canonical(port) for port in ports), devices=tuple(devices))


def read_ext(path):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such extraction file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CentroidError(f"{path}: not a text file") from None
    return parse_ext(text, str(path))


def extract(cell, magdir, workdir):
    """Flatten the cell in a copy of its Magic folder, extract it and return the flat .ext path."""
    magdir, workdir = Path(magdir), Path(workdir)
    if not (magdir / f"{cell}.mag").is_file():
        raise CentroidError(f"{magdir / cell}.mag: no such layout")
    flat = f"{cell}_flat"
    for path in magdir.glob("*.mag"):
        if path.stem != flat:
            shutil.copy(path, workdir)

    script = f"""
drc off
load {cell}
flatten {flat}
load {flat}
extract style ngspice(si)
extract no all
extract all
puts "PISTIL DONE"
quit -noprompt
"""
    (workdir / "extract.tcl").write_text(script)
    try:
        result = subprocess.run(drawing.magic_command() + ["extract.tcl"], cwd=workdir, capture_output=True,
                                text=True, timeout=600, stdin=subprocess.DEVNULL)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise CentroidError(f"extraction of {cell} failed: {error}") from None
    if result.returncode != 0 or "PISTIL DONE" not in result.stdout:
        raise CentroidError(f"extraction of {cell} failed: Magic exit {result.returncode}, "
                            f"{(result.stdout + result.stderr).strip()[-300:]}")

    # Magic carries on past a device cell that it cannot read and leaves its devices out.
    trouble = re.search(r"^.*(couldn't be read|\berror\b).*$", result.stdout + result.stderr,
                        re.IGNORECASE | re.MULTILINE)
    if trouble:
        raise CentroidError(f"extraction of {cell}: Magic reported: {trouble.group(0).strip()}")
    ext = workdir / f"{flat}.ext"
    if not ext.is_file():
        raise CentroidError(f"extraction of {cell} wrote no {ext.name}")
    return ext


# JUDGING

def label(device):
    if device.kind == "MOS":
        return f"MOS g={device.nets[0]} sd={'/'.join(sorted(device.nets[1:]))}"
    if device.kind == "capacitor":
        return f"capacitor {device.nets[0]}/{device.nets[1]}"
    return f"resistor {'/'.join(sorted(device.nets))}"


def groups(devices, ports):
    """Live devices by kind and group label; resistors joined through an inner net form one string."""
    live = [device for device in devices if not device.dummy]
    result = {}
    for device in live:
        if device.kind != "resistor":
            result.setdefault(device.kind, {}).setdefault(label(device), []).append(device)

    # Strings of resistors, joined by union over inner nets that only resistors touch
    resistors = [device for device in live if device.kind == "resistor"]
    parent = list(range(len(resistors)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    touching = {}
    for device in devices:
        for net in set(device.nets):
            touching.setdefault(net, []).append(device)
    inner = {net for net, members in touching.items()
             if net not in ports and all(member.kind == "resistor" for member in members)}
    for net in inner:
        members = [index for index, device in enumerate(resistors) if net in device.nets]
        for index in members[1:]:
            parent[root(index)] = root(members[0])

    strings = {}
    for index, device in enumerate(resistors):
        strings.setdefault(root(index), []).append(device)
    for members in strings.values():
        ends = sorted({net for device in members for net in device.nets} - inner)
        name = f"resistor string {'/'.join(ends)}" if ends else f"resistor loop at {members[0].x:.3f} um"
        result.setdefault("resistor", {})[name] = members
    return result


def worst_pair(members):
    """Greatest centroid distance in nm among groups and the two groups that set it."""
    positions = {name: [(device.x, device.y) for device in group] for name, group in members.items()}
    spread = placement.centroid_spread(positions) * 1000
    centres = placement.centroids(positions)
    names = sorted(centres)
    pairs = [(first, second) for index, first in enumerate(names) for second in names[index + 1:]]

    def distance(pair):
        (x1, y1), (x2, y2) = centres[pair[0]], centres[pair[1]]
        return ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5

    pair = max(pairs, key=lambda pair: (round(distance(pair) * 1000, 6), pair))
    return spread, pair


def rows(devices):
    """Devices by y centre, each row sorted by x; a row starts at its lowest device."""
    result = []
    for device in sorted(devices, key=lambda device: (device.y, device.x)):
        if result and (device.y - result[-1][0].y) * 1000 <= ROW_TOLERANCE + ROUNDING:
            result[-1].append(device)
        else:
            result.append([device])
    return [sorted(row, key=lambda device: device.x) for row in result]


def judge(devices, ports, expected_groups=None, limit=LIMIT, end_dummies=True):
    if not devices:
        return Verdict(groups=0, spread=None, rows=0, problems=["no devices extracted"])
    problems, worst = [], None
    matched = groups(devices, ports)
    count = sum(len(members) for members in matched.values())
    if count == 0:
        problems.append("every device is a dummy")
    if expected_groups is not None and count != expected_groups:
        problems.append(f"{count} matched groups, the parameter set names {expected_groups}")

    for kind in sorted(matched):
        if len(matched[kind]) < 2:
            continue
        spread, (first, second) = worst_pair(matched[kind])
        worst = spread if worst is None else max(worst, spread)
        if spread > limit + ROUNDING:
            problems.append(f"centroids of {first} and {second} are {spread:.1f} nm apart, over {limit:g} nm")

    # A cell that the parameter set draws without dummies is let off the row
    # ends only while it holds one group, because a lone group matches nothing.
    found = rows(devices)
    if not end_dummies and count > 1:
        problems.append(f"{count} matched groups drawn without dummies, which only a single group may be")
    elif end_dummies:
        for index, row in enumerate(found):
            for end, device in (("first", row[0]), ("last", row[-1])):
                if not device.dummy:
                    problems.append(f"row {index} at y {row[0].y:.3f} um: {end} device is live "
                                    f"({label(device)} at x {device.x:.3f} um), not a tied-off dummy")
    return Verdict(groups=count, spread=worst, rows=len(found), problems=problems, end_dummies=end_dummies)


def check_ext(path, expected_groups=None, end_dummies=True):
    extraction = read_ext(path)
    return judge(extraction.devices, extraction.ports, expected_groups, end_dummies=end_dummies)


def check_cell(cell, magdir, expected_groups=None, end_dummies=True):
    with tempfile.TemporaryDirectory(prefix=f"centroid_{cell}_") as workdir:
        return check_ext(extract(cell, magdir, workdir), expected_groups, end_dummies)


def summary(cell, verdict):
    if verdict.problems:
        return f"FAIL {cell}: " + "; ".join(verdict.problems)
    groups = f"{verdict.groups} group" + ("" if verdict.groups == 1 else "s")
    spread = "no two groups of one kind" if verdict.spread is None else f"spread {verdict.spread:.1f} nm"
    if not verdict.end_dummies:
        rows = "1 row" if verdict.rows == 1 else f"{verdict.rows} rows"
        return f"PASS {cell}: {groups}, {spread}, {rows} without dummies"
    rows = "1 row ends" if verdict.rows == 1 else f"{verdict.rows} rows end"
    return f"PASS {cell}: {groups}, {spread}, {rows} in dummies"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        sys.stderr.write("usage: python -m pistil.centroid PARAMS MAGDIR [CELL ...]\n")
        return 2
    try:
        parameter_set = parameters.load(argv[0])
        names = parameter_set.named(argv[2:])
    except parameters.ParameterError as error:
        sys.stderr.write(f"error: {error}\n")
        return 1

    failed = False
    for name in names:
        primitive = parameter_set[name]
        if primitive.kind == "guard_ring":
            print(f"SKIP {name}: a guard ring has no devices to match")
            continue
        try:
            verdict = check_cell(name, argv[1], expected_groups=len(primitive.counts),
                                 end_dummies=primitive.dummies > 0)
            line = summary(name, verdict)
        except CentroidError as error:
            line = f"FAIL {name}: {error}"
        failed = failed or line.startswith("FAIL")
        print(line, flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
