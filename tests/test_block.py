import dataclasses
import math
import re
import sys
from collections import Counter, namedtuple
from pathlib import Path

import pytest

from conftest import Instance, read_cells, run_block
from pistil import block, params

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "block"
SIZING = ROOT / "params" / "oscillator_core.toml"
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(SIZING, PRIMITIVES)
ROLES = block.STRUCTURE["oscillator_core"]

PORTS = ("tank_p", "tank_n", "ibias", "vcm_ref", "avdd", "avss")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
KIT_MODELS = {device["model"] for device in params.DEVICES.values()}
SMALLEST = repr(math.ulp(0.0))    # least positive float, 5e-324
LARGEST = str(2 ** 1024 - 2 ** 970 - 1)    # greatest integer that float() takes, rounded to the largest float
PAST_FLOAT = str(2 ** 1024 - 2 ** 970)    # least integer that float() overflows on, 309 digits
HUGE = "1" + "0" * 400

# Primitive of each role as params/primitives.toml sizes it, with its fingers,
# units or segments by pattern letter
Part = namedtuple("Part", "primitive kind device w l counts")
PARTS = {
    "pair": Part("pair_nmos", "pair", "nfet_g5v0d10v5", 5.0, 1.0, {"A": 4, "B": 4}),
    "tail": Part("mirror_nmos", "mirror", "nfet_g5v0d10v5", 4.0, 4.0, {"R": 2, "O": 18}),
    "loads": Part("mirror_pmos", "mirror", "pfet_g5v0d10v5", 5.0, 2.0, {"R": 1, "O": 2, "Q": 2}),
    "a1_pair": Part("a1_pair", "pair", "nfet_g5v0d10v5", 4.0, 2.0, {"A": 2, "B": 2}),
    "a1_tail": Part("a1_tail", "array", "nfet_g5v0d10v5", 4.0, 4.0, {"A": 9}),
    "bias_resistor": Part("bias_resistor", "res_string", "res_xhigh_po_0p35", 0.0, 40.0, {"A": 1}),
    "bias_cap": Part("bias_cap", "cap_array", "cap_mim_m3_1", 25.0, 25.0, {"A": 2}),
    "sense": Part("res_string", "res_string", "res_xhigh_po_0p35", 0.0, 100.0, {"A": 16, "B": 16}),
    "bypass": Part("cap_array", "cap_array", "cap_mim_m3_1", 6.04, 6.04, {"A": 2, "B": 2}),
    "filter": Part("filter_cap", "cap_array", "cap_mim_m3_1", 25.0, 25.0, {"A": 16}),
}

# Block nets of every finger or unit of a role, by pattern letter, in d g s b
# order for a transistor and top bottom for a capacitor
CONNECTIONS = {
    # The pair's gates cross to the opposite drains.
    "pair": {"A": ("tank_p", "tank_n", "tail", "avss"), "B": ("tank_n", "tank_p", "tail", "avss")},
    "tail": {"R": ("ibias", "ibias", "avss", "avss"), "O": ("tail", "ibias", "avss", "avss")},
    "loads": {"R": ("pgate", "pgate", "avdd", "avdd"), "O": ("tank_p", "pgate", "avdd", "avdd"),
              "Q": ("tank_n", "pgate", "avdd", "avdd")},
    "a1_pair": {"A": ("avdd", "cm_sense", "a1_tail", "avss"), "B": ("pgate", "vcm_ref", "a1_tail", "avss")},
    "a1_tail": {"A": ("a1_tail", "a1_bias", "avss", "avss")},
    "bias_cap": {"A": ("a1_bias", "avss")},
    "bypass": {"A": ("tank_p", "cm_sense"), "B": ("tank_n", "cm_sense")},
    "filter": {"A": ("cm_sense", "vcm_ref")},
}

# First and last block node of every resistor string, by role
STRINGS = {
    "sense": [("tank_p", "cm_sense"), ("tank_n", "cm_sense")],
    "bias_resistor": [("ibias", "a1_bias")],
}


def edited_case(folder, case, old, new):
    """A copy of a case file with one line changed, under the same name."""
    text = (CASES / case).read_text()
    assert text.count(old) == 1, f"{old!r} appears {text.count(old)} times in {case}"
    path = folder / case
    path.write_text(text.replace(old, new))
    return path


def with_parts(**changes):
    """The project design with roles replaced, or dropped where the change is None."""
    parts = {**DESIGN.parts, **changes}
    return dataclasses.replace(DESIGN, parts={role: part for role, part in parts.items() if part is not None})


# LOADING

def test_project_sizing_loads():
    assert (DESIGN.name, DESIGN.kit) == ("oscillator_core", "sky130A")
    assert (DESIGN.link, DESIGN.vcm_ref, DESIGN.ibias) == ("table1_passive", 1.5, 5e-6)
    assert DESIGN.primitives == {role: part.primitive for role, part in PARTS.items()}
    assert DESIGN.sizes() == [("nfet_g5v0d10v5", 4.0, 2.0), ("nfet_g5v0d10v5", 4.0, 4.0),
                              ("nfet_g5v0d10v5", 5.0, 1.0), ("pfet_g5v0d10v5", 5.0, 2.0)]


@pytest.mark.parametrize("role", PARTS)
def test_role_is_sized_by_its_primitive(role):
    part, expected = DESIGN.parts[role], PARTS[role]

    assert part == PRIMITIVES[expected.primitive]
    assert (part.name, part.kind, part.device, part.w, part.l) == expected[:5]
    assert part.counts == expected.counts


def test_every_role_is_drawn():
    assert set(DESIGN.parts) == set(ROLES) == set(PARTS)
    block.check(DESIGN, PRIMITIVES)


def test_layout_table_is_ignored(tmp_path):
    text = SIZING.read_text()
    assert "layout" in params.read_toml(SIZING)
    bare = tmp_path / "oscillator_core.toml"
    bare.write_text(text[:text.index("\n[layout]")] + "\n")

    assert block.load(bare, PRIMITIVES) == DESIGN


# The block takes any link name, because pistil.benches looks it up in params/links.toml.
def test_unknown_link_loads():
    design = block.load(CASES / "unknown_link.toml", PRIMITIVES)

    assert design.link == "no_such_link"
    assert design.parts == DESIGN.parts


@pytest.mark.parametrize("case, old, new, field, value", [
    ("zero_vcm_ref.toml", "vcm_ref = 0", f"vcm_ref = {SMALLEST}", "vcm_ref", math.ulp(0.0)),
    ("boolean_ibias.toml", "ibias = true", f"ibias = {SMALLEST}", "ibias", math.ulp(0.0)),
    ("zero_vcm_ref.toml", "vcm_ref = 0", f"vcm_ref = {LARGEST}", "vcm_ref", sys.float_info.max),
    ("boolean_ibias.toml", "ibias = true", f"ibias = {LARGEST}", "ibias", sys.float_info.max),
])
def test_condition_at_either_end_loads(tmp_path, case, old, new, field, value):
    design = block.load(edited_case(tmp_path, case, old, new), PRIMITIVES)

    assert getattr(design, field) == value


# {path} is the case file as given to load()
@pytest.mark.parametrize("case, message", [
    ("no_such_file.toml", "{path}: no such parameter file"),
    ("nokit.toml", "{path}: kit 'nokit' is not supported, only 'sky130A'"),
    ("device_group.toml", "{path}: unknown table(s) load; every device is a primitive named in [primitives]"),
    ("no_primitives.toml", "{path}: no [primitives] table"),
    ("not_a_name.toml", "{path}: primitives.pair names 3, which the primitive parameter set does not hold"),
    ("unknown_primitive.toml",
     "{path}: primitives.pair names 'pair_hvt', which the primitive parameter set does not hold"),
    ("extra_role.toml",
     "oscillator_core: primitives differ from the schematic's roles (missing [], not drawn ['spare'])"),
    ("no_filter_role.toml",
     "oscillator_core: primitives differ from the schematic's roles (missing ['filter'], not drawn [])"),
    ("wrong_kind.toml", "oscillator_core: primitives.tail must be a mirror, but pair_nmos is a pair"),
    ("loads_without_second_output.toml",
     "oscillator_core: primitives.loads must have the ports ref out out2 s b, but mirror_nmos has ref out s b"),
    ("filter_of_two_capacitors.toml",
     "oscillator_core: primitives.filter must have the ports top1 bottom b, but cap_array has top1 top2 bottom b"),
])
def test_bad_sizing_is_refused(case, message):
    path = CASES / case
    with pytest.raises(params.ParameterError) as caught:
        block.load(path, PRIMITIVES)

    assert str(caught.value) == message.format(path=path)


# The reason after the parenthesis is tomllib's own wording.
def test_garbled_sizing_is_refused():
    path = CASES / "garbled.toml"
    with pytest.raises(params.ParameterError) as caught:
        block.load(path, PRIMITIVES)

    assert str(caught.value).startswith(f"{path}: not readable as TOML (")
    assert "line 9" in str(caught.value)


@pytest.mark.parametrize("case, old, new, message", [
    ("unknown_link.toml", 'name = "oscillator_core"', 'name = "oscillator core"',
     "{path}: expected a cell name, got 'oscillator core'"),
    ("unknown_link.toml", 'name = "oscillator_core"\n', "", "{path}: expected a cell name, got None"),
    ("unknown_link.toml", 'name = "oscillator_core"', 'name = "other_core"',
     "other_core: no block of that name, expected one of ['oscillator_core', 'readout_ota']"),
    ("nokit.toml", 'kit = "nokit"\n', "", "{path}: kit None is not supported, only 'sky130A'"),
    ("no_primitives.toml", "ibias = 5e-06\n", "ibias = 5e-06\n\n[primitives]\n", "{path}: no [primitives] table"),
    ("unknown_link.toml", "ibias = 5e-06\n", "ibias = 5e-06\nvocm = 1.5\n",
     "{path}: conditions: unknown field(s) vocm"),
])
def test_edited_sizing_is_refused(tmp_path, case, old, new, message):
    path = edited_case(tmp_path, case, old, new)
    with pytest.raises(params.ParameterError) as caught:
        block.load(path, PRIMITIVES)

    assert str(caught.value) == message.format(path=path)


# Faults of [conditions], each read both by load() and on the command line. A
# case with no edit is the file as it stands.
CONDITION_FAULTS = [
    ("no_conditions.toml", None, None, "{path}: no [conditions] table"),
    ("no_conditions.toml", 'name = "oscillator_core"\n', 'name = "oscillator_core"\nconditions = 3\n',
     "{path}: no [conditions] table"),
    ("unknown_condition.toml", None, None, "{path}: conditions: unknown field(s) vdd"),
    ("unknown_link.toml", 'link = "no_such_link"', 'link = ""',
     "{path}: conditions.link: expected the name of a link, got ''"),
    ("unknown_link.toml", 'link = "no_such_link"\n', "",
     "{path}: conditions.link: expected the name of a link, got None"),
    ("unknown_link.toml", 'link = "no_such_link"', "link = 3",
     "{path}: conditions.link: expected the name of a link, got 3"),
    ("zero_vcm_ref.toml", "vcm_ref = 0\n", "", "{path}: conditions.vcm_ref: missing"),
    ("boolean_ibias.toml", "ibias = true\n", "", "{path}: conditions.ibias: missing"),
    ("zero_vcm_ref.toml", None, None, "{path}: conditions.vcm_ref: must be positive, got 0"),
    ("zero_vcm_ref.toml", "vcm_ref = 0", f"vcm_ref = -{SMALLEST}",
     f"{{path}}: conditions.vcm_ref: must be positive, got -{SMALLEST}"),
    ("zero_vcm_ref.toml", "vcm_ref = 0", "vcm_ref = true",
     "{path}: conditions.vcm_ref: expected a finite number, got True"),
    ("zero_vcm_ref.toml", "vcm_ref = 0", 'vcm_ref = "1.5"',
     "{path}: conditions.vcm_ref: expected a finite number, got '1.5'"),
    ("zero_vcm_ref.toml", "vcm_ref = 0", "vcm_ref = [1.5]",
     "{path}: conditions.vcm_ref: expected a finite number, got [1.5]"),
    ("zero_vcm_ref.toml", "vcm_ref = 0", "vcm_ref = 1e400",
     "{path}: conditions.vcm_ref: expected a finite number, got inf"),
    ("zero_vcm_ref.toml", "vcm_ref = 0", f"vcm_ref = {HUGE}",
     "{path}: conditions.vcm_ref: expected a finite number, got an integer of 401 digits"),
    ("zero_vcm_ref.toml", "vcm_ref = 0", f"vcm_ref = -{HUGE}",
     "{path}: conditions.vcm_ref: expected a finite number, got an integer of 401 digits"),
    ("zero_vcm_ref.toml", "vcm_ref = 0", f"vcm_ref = {PAST_FLOAT}",
     "{path}: conditions.vcm_ref: expected a finite number, got an integer of 309 digits"),
    ("boolean_ibias.toml", None, None, "{path}: conditions.ibias: expected a finite number, got True"),
    ("boolean_ibias.toml", "ibias = true", "ibias = 0", "{path}: conditions.ibias: must be positive, got 0"),
    ("boolean_ibias.toml", "ibias = true", "ibias = 0.0", "{path}: conditions.ibias: must be positive, got 0.0"),
    ("boolean_ibias.toml", "ibias = true", f"ibias = -{SMALLEST}",
     f"{{path}}: conditions.ibias: must be positive, got -{SMALLEST}"),
    ("boolean_ibias.toml", "ibias = true", "ibias = inf",
     "{path}: conditions.ibias: expected a finite number, got inf"),
    ("boolean_ibias.toml", "ibias = true", "ibias = nan",
     "{path}: conditions.ibias: expected a finite number, got nan"),
    ("boolean_ibias.toml", "ibias = true", 'ibias = "5u"',
     "{path}: conditions.ibias: expected a finite number, got '5u'"),
    ("boolean_ibias.toml", "ibias = true", f"ibias = {HUGE}",
     "{path}: conditions.ibias: expected a finite number, got an integer of 401 digits"),
    ("boolean_ibias.toml", "ibias = true", f"ibias = {PAST_FLOAT}",
     "{path}: conditions.ibias: expected a finite number, got an integer of 309 digits"),
]
CONDITION_NAMES = ["no_table", "not_a_table", "unknown_field", "empty_link", "no_link", "numeric_link",
                   "no_vcm_ref", "no_ibias", "zero_vcm_ref", "negative_vcm_ref", "boolean_vcm_ref", "string_vcm_ref",
                   "list_vcm_ref", "infinite_vcm_ref", "huge_vcm_ref", "huge_negative_vcm_ref", "past_float_vcm_ref",
                   "boolean_ibias", "zero_ibias", "zero_float_ibias", "negative_ibias", "infinite_ibias", "nan_ibias",
                   "string_ibias", "huge_ibias", "past_float_ibias"]


def condition_case(folder, case, old, new):
    return CASES / case if old is None else edited_case(folder, case, old, new)


@pytest.mark.parametrize("case, old, new, message", CONDITION_FAULTS, ids=CONDITION_NAMES)
def test_bad_condition_is_refused(tmp_path, case, old, new, message):
    path = condition_case(tmp_path, case, old, new)
    with pytest.raises(params.ParameterError) as caught:
        block.load(path, PRIMITIVES)

    assert str(caught.value) == message.format(path=path)


@pytest.mark.parametrize("case, old, new, message", CONDITION_FAULTS, ids=CONDITION_NAMES)
def test_cli_refuses_bad_condition(tmp_path, case, old, new, message):
    path = condition_case(tmp_path, case, old, new)
    outdir = tmp_path / "cells"
    result = run_block(path, outdir)

    assert result.returncode == 1
    assert result.stderr == f"error: {message.format(path=path)}\n"
    assert not outdir.exists()


# tomllib itself refuses an integer past Python's 4300-digit conversion limit,
# before the key is known.
def test_integer_past_the_conversion_limit_is_refused(tmp_path):
    path = edited_case(tmp_path, "zero_vcm_ref.toml", "vcm_ref = 0", "vcm_ref = 1" + "0" * 5000)
    with pytest.raises(params.ParameterError) as caught:
        block.load(path, PRIMITIVES)
    assert str(caught.value).startswith(f"{path}: not readable as TOML (")
    assert "4300 digits" in str(caught.value)

    result = run_block(path, tmp_path / "cells")
    assert result.returncode == 1
    assert result.stderr == f"error: {caught.value}\n"


# RENDERING

def bare_devices(cells):
    """Instances of the block's own subcircuit that are not an X line of a subcircuit in the netlist."""
    _, instances = cells["oscillator_core"]
    return [item.name for item in instances
            if not item.name.upper().startswith("X") or item.model not in cells or item.model in KIT_MODELS]


def flatten(cells):
    """Every device of the block, named role instance.device, with its nets on block nodes.

    A net inside a primitive that is not one of its ports is named after the instance.
    """
    flat = []
    for item in cells["oscillator_core"][1]:
        ports, devices = cells[item.model]
        assert len(item.nets) == len(ports), f"{item.name} gives {len(item.nets)} nets to {len(ports)} ports"
        nodes = dict(zip(ports, item.nets))
        for device in devices:
            assert device.model in KIT_MODELS, f"{item.model}.{device.name} is not a kit device"
            nets = tuple(nodes.get(net, f"{item.name}.{net}") for net in device.nets)
            flat.append(Instance(f"{item.name}.{device.name}", nets, device.model, device.values))
    return flat


def live(devices):
    """Devices other than dummies, which have every terminal on one node."""
    return [item for item in devices if len(set(item.nets)) > 1]


def of_role(devices, role):
    return [item for item in devices if item.name.startswith(block.instance(role) + ".")]


def follow(devices, first, last):
    """Segments of the resistor string from first to last, in order."""
    resistors = [item for item in live(devices) if item.model == RESISTOR]
    wired = {net for item in live(devices) if item.model != RESISTOR for net in item.nets} | set(PORTS)
    chain, node = [], first
    for _ in range(len(resistors)):
        steps = [item for item in resistors if node in item.nets[:2] and item not in chain]
        assert len(steps) == 1, f"{node} meets {len(steps)} further segments on the way from {first} to {last}"
        segment = steps[0]
        assert segment.nets[2] == "avss", f"{segment.name} body is on {segment.nets[2]}"
        chain.append(segment)
        node = segment.nets[1] if segment.nets[0] == node else segment.nets[0]
        if node == last:
            return chain
        assert node not in wired, f"tap {node} of the string from {first} is wired elsewhere"
    pytest.fail(f"no string from {first} reaches {last}")


@pytest.fixture(scope="module")
def netlist():
    return block.render(DESIGN, PRIMITIVES)


@pytest.fixture(scope="module")
def cells(netlist):
    return read_cells(netlist)


@pytest.fixture(scope="module")
def devices(cells):
    return flatten(cells)


def test_block_subckt_comes_first(netlist, cells):
    assert netlist.splitlines()[0] == ".subckt oscillator_core " + " ".join(PORTS)
    assert cells["oscillator_core"][0] == PORTS


def test_one_instance_per_role(cells):
    _, instances = cells["oscillator_core"]

    assert Counter(item.name for item in instances) == Counter(block.instance(role) for role in ROLES)
    for item in instances:
        role = item.name[1:]
        assert item.name == block.instance(role)
        assert item.model == DESIGN.primitives[role]
        assert len(item.nets) == len(ROLES[role][1])


def test_no_bare_device_in_the_block(cells):
    assert bare_devices(cells) == []


@pytest.mark.parametrize("line", [
    f"XM0 tail ibias avss avss {NFET} w=4 l=4 nf=1",
    f"M0 tail ibias avss avss {NFET} w=4 l=4",
    "R1 ibias a1_bias 100k",
    "C1 a1_bias avss 2.5p",
])
def test_bare_device_is_caught(netlist, line):
    anchor = "Xtail ibias tail avss avss mirror_nmos\n"
    assert netlist.count(anchor) == 1

    assert bare_devices(read_cells(netlist.replace(anchor, anchor + line + "\n"))) == [line.split()[0]]


def test_one_subckt_per_primitive(netlist, cells):
    used = ["pair_nmos", "mirror_nmos", "mirror_pmos", "a1_pair", "a1_tail", "bias_resistor", "bias_cap",
            "res_string", "cap_array", "filter_cap"]

    assert list(cells) == ["oscillator_core"] + used
    assert len(re.findall(r"^\s*\.subckt\b", netlist, re.IGNORECASE | re.MULTILINE)) == len(used) + 1
    for primitive in used:
        assert cells[primitive][0] == PRIMITIVES[primitive].ports


def test_shared_primitive_is_written_once():
    design = with_parts(bias_cap=PRIMITIVES["filter_cap"])
    cells = read_cells(block.render(design, PRIMITIVES))

    assert "bias_cap" not in cells
    assert [item.model for item in cells["oscillator_core"][1]].count("filter_cap") == 2


def test_no_multiplier(netlist):
    assert not re.search(r"\bm\s*=", netlist, re.IGNORECASE)


def test_every_transistor_is_one_finger(cells):
    holding = set()
    for cell, (_, instances) in cells.items():
        for item in instances:
            if item.model in (NFET, PFET):
                holding.add(cell)
                assert item.values.get("nf") == "1", f"{cell}.{item.name} has nf={item.values.get('nf')}"

    assert holding == {part.name for part in DESIGN.parts.values() if part.kind in params.TRANSISTOR_KINDS}


def test_every_role_is_checked():
    assert set(CONNECTIONS) | set(STRINGS) == set(ROLES)
    assert not set(CONNECTIONS) & set(STRINGS)


@pytest.mark.parametrize("role", CONNECTIONS)
def test_fingers_follow_the_sizing(devices, role):
    part = DESIGN.parts[role]
    found = Counter((item.model, item.nets, float(item.values["w"]), float(item.values["l"]))
                    for item in live(of_role(devices, role)))

    expected = Counter({(part.model, nets, part.w, part.l): part.counts[letter]
                        for letter, nets in CONNECTIONS[role].items()})
    assert found == expected


@pytest.mark.parametrize("role, first, last", [(role, first, last) for role, ends in STRINGS.items()
                                                for first, last in ends])
def test_resistor_string_is_one_chain(devices, role, first, last):
    chain = follow(devices, first, last)

    part = DESIGN.parts[role]
    assert len(chain) == part.segments
    assert {float(item.values["l"]) for item in chain} == {part.l}
    assert all(item.name.startswith(block.instance(role) + ".") for item in chain)


def test_every_resistor_belongs_to_a_string(devices):
    chained = [item.name for ends in STRINGS.values() for first, last in ends for item in follow(devices, first, last)]

    assert sorted(chained) == sorted(item.name for item in live(devices) if item.model == RESISTOR)
    assert len(chained) == sum(DESIGN.parts[role].strings * DESIGN.parts[role].segments for role in STRINGS)


@pytest.mark.parametrize("old, new", [
    ("XA1 r1p s1_1 b", "XA1 r1p s1_2 b"),
    ("XB16 s2_15 r2n b", "XB16 s2_14 r2n b"),
    ("XA3 s1_2 s1_3 b", "XA3 s1_2 s1_3 r1p"),
    ("Xsense tank_p cm_sense tank_n cm_sense avss", "Xsense tank_p cm_sense tank_n tank_p avss"),
    ("Xbias_resistor ibias a1_bias avss", "Xbias_resistor ibias a1_tail avss"),
])
def test_broken_string_is_caught(netlist, old, new):
    assert netlist.count(old) == 1
    devices = flatten(read_cells(netlist.replace(old, new)))

    with pytest.raises(AssertionError):
        for ends in STRINGS.values():
            for first, last in ends:
                follow(devices, first, last)


# The core as rendered at ebadb23, below the two comment lines that say so
def test_core_is_rendered_as_before(netlist):
    first, second, rendered = (CASES / "oscillator_core_ebadb23.spice").read_text().split("\n", 2)
    assert first.startswith("* Generated by ") and second.startswith("* ")
    assert netlist == rendered


def test_core_has_no_outer_cell(netlist):
    assert block.render_cells(DESIGN, PRIMITIVES) == {"oscillator_core": netlist}


def test_cli_writes_the_rendered_block(tmp_path, netlist):
    result = run_block(SIZING, tmp_path)

    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["oscillator_core.spice"]
    assert (tmp_path / "oscillator_core.spice").read_text() == netlist


# A sizing that the schematic does not match must be refused as a parameter
# fault, never rendered with a hole or left to crash.
@pytest.mark.parametrize("case, message", [
    ("no_filter_role.toml", "missing ['filter']"),
    ("nokit.toml", "kit 'nokit' is not supported"),
    ("garbled.toml", "not readable as TOML"),
    ("no_such_file.toml", "no such parameter file"),
])
def test_cli_refuses_bad_sizing(tmp_path, case, message):
    outdir = tmp_path / "cells"
    result = run_block(CASES / case, outdir)

    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and message in result.stderr
    assert "Traceback" not in result.stderr
    assert not outdir.exists()


SPARE = PRIMITIVES["pair_pmos"]
EVERY_ROLE_BUT_PAIR = sorted(set(ROLES) - {"pair"})


@pytest.mark.parametrize("design, message", [
    (with_parts(filter=None),
     "oscillator_core: primitives differ from the schematic's roles (missing ['filter'], not drawn [])"),
    (with_parts(spare=SPARE),
     "oscillator_core: primitives differ from the schematic's roles (missing [], not drawn ['spare'])"),
    (with_parts(filter=None, spare=SPARE),
     "oscillator_core: primitives differ from the schematic's roles (missing ['filter'], not drawn ['spare'])"),
    (dataclasses.replace(DESIGN, parts={"pair": DESIGN.parts["pair"]}),
     f"oscillator_core: primitives differ from the schematic's roles (missing {EVERY_ROLE_BUT_PAIR}, not drawn [])"),
    (dataclasses.replace(DESIGN, name="other_core"),
     "other_core: no block of that name, expected one of ['oscillator_core', 'readout_ota']"),
    (with_parts(pair=PRIMITIVES["mirror_nmos"]),
     "oscillator_core: primitives.pair must be a pair, but mirror_nmos is a mirror"),
    (with_parts(filter=PRIMITIVES["cap_array"]),
     "oscillator_core: primitives.filter must have the ports top1 bottom b, but cap_array has top1 top2 bottom b"),
    (with_parts(pair=dataclasses.replace(PRIMITIVES["pair_nmos"], w=4.0)),
     "oscillator_core: primitives.pair names 'pair_nmos', which the primitive parameter set does not hold as sized"),
], ids=["missing", "extra", "missing_and_extra", "only_pair", "name", "kind", "ports", "resized"])
def test_render_refuses_mismatched_design(design, message):
    with pytest.raises(params.ParameterError) as caught:
        block.render(design, PRIMITIVES)

    assert str(caught.value) == message


def test_render_refuses_primitive_missing_from_the_set():
    others = {name: primitive for name, primitive in PRIMITIVES.primitives.items() if name != "filter_cap"}

    with pytest.raises(params.ParameterError) as caught:
        block.render(DESIGN, dataclasses.replace(PRIMITIVES, primitives=others))
    assert str(caught.value) == ("oscillator_core: primitives.filter names 'filter_cap', "
                                 "which the primitive parameter set does not hold as sized")


# SIZING BALANCE

def test_cmfb_balance():
    tail, loads, a1_tail = (DESIGN.parts[role] for role in ("tail", "loads", "a1_tail"))

    # Finger ratios give current ratios only between equal units.
    unit = (tail.device, tail.w, tail.l)
    assert (a1_tail.device, a1_tail.w, a1_tail.l) == unit, "A1 tail unit differs from the tail mirror"
    assert loads.out_fingers == loads.out2_fingers, "the two loads differ"

    tail_current = tail.out_fingers / tail.ref_fingers * DESIGN.ibias
    assert tail_current == pytest.approx(45e-6, rel=1e-9, abs=0)

    a1_side = a1_tail.fingers / tail.ref_fingers * DESIGN.ibias / 2
    needed = tail_current / 2 * loads.ref_fingers / loads.out_fingers
    assert a1_side == pytest.approx(needed, rel=1e-9, abs=0), (
        f"A1 carries {a1_side * 1e6:.3f} uA per side at balance, but the loads need {needed * 1e6:.3f} uA "
        f"in the diode to carry half the {tail_current * 1e6:.1f} uA tail each, so the tank common mode "
        f"would settle away from vcm_ref")
