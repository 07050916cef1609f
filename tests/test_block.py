import dataclasses
import re
import subprocess
import sys
from collections import Counter, namedtuple
from pathlib import Path

import pytest

from pistil import block, params

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "block"
SIZING = ROOT / "params" / "oscillator_core.toml"
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(SIZING, PRIMITIVES)

PORTS = ("tank_p", "tank_n", "ibias", "vcm_ref", "avdd", "avss")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Nets of every finger or unit in each group, in d g s b order for a transistor
CONNECTIONS = {
    "load": [("tank_p", "pgate", "avdd", "avdd"), ("tank_n", "pgate", "avdd", "avdd")],
    "diode": [("pgate", "pgate", "avdd", "avdd")],
    "a1_pair": [("avdd", "cm_sense", "a1_tail", "avss"), ("pgate", "vcm_ref", "a1_tail", "avss")],
    "a1_tail": [("a1_tail", "a1_bias", "avss", "avss")],
    "bypass": [("tank_p", "cm_sense"), ("tank_n", "cm_sense")],
    "filter": [("cm_sense", "vcm_ref")],
}

# First and last node of every resistor string, by group
STRINGS = {
    "sense": [("tank_p", "cm_sense"), ("tank_n", "cm_sense")],
    "bias_filter": [("ibias", "a1_bias")],
}


def run_block(sizing, outdir):
    return subprocess.run([sys.executable, "-m", "pistil.block", str(sizing), str(ROOT / "params" / "primitives.toml"),
                           str(outdir)], cwd=ROOT, capture_output=True, text=True, timeout=60)


# LOADING

def test_project_sizing_loads():
    assert (DESIGN.name, DESIGN.kit) == ("oscillator_core", "sky130A")
    assert (DESIGN.link, DESIGN.vcm_ref, DESIGN.ibias) == ("table1_passive", 1.5, 5e-6)
    assert DESIGN.primitives == {"pair": "pair_nmos", "tail": "mirror_nmos"}
    assert DESIGN.groups == {
        "load": block.Transistors("pfet_g5v0d10v5", PFET, 5.0, 2.0, 2),
        "diode": block.Transistors("pfet_g5v0d10v5", PFET, 5.0, 2.0, 1),
        "a1_pair": block.Transistors("nfet_g5v0d10v5", NFET, 4.0, 2.0, 2),
        "a1_tail": block.Transistors("nfet_g5v0d10v5", NFET, 4.0, 4.0, 9),
        "bias_filter": block.Resistors("res_xhigh_po_0p35", RESISTOR, 200.0, 2),
        "sense": block.Resistors("res_xhigh_po_0p35", RESISTOR, 200.0, 8),
        "bypass": block.Capacitors("cap_mim_m3_1", MIM, 8.6, 8.6, 1),
        "filter": block.Capacitors("cap_mim_m3_1", MIM, 25.0, 25.0, 16),
    }
    assert DESIGN.sizes() == [("nfet_g5v0d10v5", 4.0, 2.0), ("nfet_g5v0d10v5", 4.0, 4.0),
                              ("pfet_g5v0d10v5", 5.0, 2.0)]


def test_transistors_at_device_minimum_load():
    groups = block.load(CASES / "at_minimum.toml", PRIMITIVES).groups

    assert (groups["load"].w, groups["load"].l) == (0.42, 0.5)
    assert (groups["a1_pair"].w, groups["a1_pair"].l) == (0.42, 0.5)


def test_mim_at_its_limits_loads():
    groups = block.load(CASES / "mim_at_limits.toml", PRIMITIVES).groups

    assert (groups["filter"].w, groups["filter"].l) == (30.0, 30.0)
    assert (groups["bypass"].w, groups["bypass"].l) == (2.0, 2.0)


def test_resistor_at_minimum_loads():
    assert block.load(CASES / "resistor_at_minimum.toml", PRIMITIVES).groups["sense"].l == 0.5


@pytest.mark.parametrize("case, message", [
    ("no_such_file.toml", "no_such_file.toml: no such parameter file"),
    ("garbled.toml", "garbled.toml: not readable as TOML"),
    ("nokit.toml", "kit 'nokit' is not supported"),
    ("missing_field.toml", "load: missing field 'l'"),
    ("unknown_field.toml", "load: unknown field(s) width"),
    ("unknown_device.toml", "load.device: unknown device 'pfet_01v8'"),
    ("unknown_primitive.toml", "primitives.pair names 'pair_hvt', which the primitive parameter set does not hold"),
    ("no_conditions.toml", "no [conditions] table"),
    ("below_minimum_w.toml", "load: 0.41/2.0 um is below the device minimum"),
    ("below_minimum_l.toml", "a1_pair: 4.0/0.49 um is below the device minimum"),
    ("mim_too_wide.toml", "filter: side 30.01 um is outside"),
    ("mim_too_short.toml", "bypass: side 1.99 um is outside"),
    ("resistor_too_short.toml", "sense.l: 0.49 um is below the device minimum"),
    ("zero_size.toml", "load.w: size must be positive, got 0.0"),
    ("negative_size.toml", "bias_filter.l: size must be positive, got -200.0"),
    ("fractional_fingers.toml", "a1_tail.fingers: expected a whole number from 1 to 1000, got 4.5"),
    ("too_many_units.toml", "filter.units: expected a whole number from 1 to 1000, got 1001"),
    ("wrong_kind.toml", "primitives.tail must be a mirror, but pair_nmos is a pair"),
    ("extra_group.toml", "device groups differ from the schematic's (missing [], not drawn ['spare'])"),
    ("boolean_size.toml", "diode.w: expected a finite number, got True"),
])
def test_bad_sizing_is_refused(case, message):
    with pytest.raises(params.ParameterError, match=re.escape(message)):
        block.load(CASES / case, PRIMITIVES)


# RENDERING

Instance = namedtuple("Instance", "name nets model values")


def instance(fields):
    nets = [field for field in fields[1:] if "=" not in field]
    values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return Instance(fields[0], tuple(nets[:-1]), nets[-1], values)


def read_cells(text):
    """Ports and instances of every subcircuit, keyed by name in netlist order."""
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            assert name is None, f".subckt {fields[1]} opens inside {name}"
            name = fields[1]
            assert name not in cells, f"two subcircuits named {name}"
            cells[name] = (tuple(fields[2:]), [])
        elif keyword == ".ends":
            assert fields[1:] == [name], f"{line} closes {name}"
            name = None
        else:
            assert name is not None, f"{fields[0]} sits outside a subcircuit"
            cells[name][1].append(instance(fields))
    assert name is None, f"{name} is never closed"
    return cells


def follow(instances, first, last):
    """Segments of the resistor string from first to last, in order."""
    resistors = [item for item in instances if item.model == RESISTOR]
    wired = {net for item in instances if item.model != RESISTOR for net in item.nets} | set(PORTS)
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


def test_block_subckt_comes_first(netlist, cells):
    assert netlist.splitlines()[0] == ".subckt oscillator_core " + " ".join(PORTS)
    assert cells["oscillator_core"][0] == PORTS


def test_one_subckt_per_primitive(netlist, cells):
    assert list(cells) == ["oscillator_core", "pair_nmos", "mirror_nmos"]
    assert len(re.findall(r"^\s*\.subckt\b", netlist, re.IGNORECASE | re.MULTILINE)) == 3
    for primitive in ("pair_nmos", "mirror_nmos"):
        assert cells[primitive][0] == PRIMITIVES[primitive].ports


def test_no_multiplier(netlist):
    assert not re.search(r"\bm\s*=", netlist, re.IGNORECASE)


def test_every_transistor_is_one_finger(cells):
    for cell, (_, instances) in cells.items():
        transistors = [item for item in instances if item.model in (NFET, PFET)]
        assert transistors, f"{cell} holds no transistor"
        for item in transistors:
            assert item.values.get("nf") == "1", f"{cell}.{item.name} has nf={item.values.get('nf')}"


def test_primitive_instances(cells):
    _, instances = cells["oscillator_core"]
    primitives = [item for item in instances if item.model in PRIMITIVES.primitives]

    # The pair's gates cross to the opposite drains.
    assert Counter((item.nets, item.model) for item in primitives) == {
        (("tank_p", "tank_n", "tank_n", "tank_p", "tail", "avss"), "pair_nmos"): 1,
        (("ibias", "tail", "avss", "avss"), "mirror_nmos"): 1,
    }


def test_instance_counts_follow_the_sizing(cells):
    _, instances = cells["oscillator_core"]
    found = Counter((item.model, item.nets, float(item.values["w"]), float(item.values["l"]))
                    for item in instances if item.model in (NFET, PFET, MIM))

    expected = Counter()
    for name, connections in CONNECTIONS.items():
        group = DESIGN.groups[name]
        count = group.fingers if isinstance(group, block.Transistors) else group.units
        for nets in connections:
            expected[(group.model, nets, group.w, group.l)] += count
    assert found == expected


@pytest.mark.parametrize("group, first, last", [(group, first, last) for group, ends in STRINGS.items()
                                                 for first, last in ends])
def test_resistor_string_is_one_chain(cells, group, first, last):
    _, instances = cells["oscillator_core"]
    chain = follow(instances, first, last)

    sizing = DESIGN.groups[group]
    assert len(chain) == sizing.segments
    assert {float(item.values["l"]) for item in chain} == {sizing.l}


def test_every_resistor_belongs_to_a_string(cells):
    _, instances = cells["oscillator_core"]
    chained = [item.name for ends in STRINGS.values() for first, last in ends for item in follow(instances, first, last)]

    assert sorted(chained) == sorted(item.name for item in instances if item.model == RESISTOR)
    assert len(chained) == 2 * DESIGN.groups["sense"].segments + DESIGN.groups["bias_filter"].segments


@pytest.mark.parametrize("old, new", [
    ("XRSP1 tank_p rsp1", "XRSP1 tank_x rsp1"),
    ("XRSN4 rsn3 rsn4", "XRSN4 rsn3 rsn3"),
    ("XCS1 cm_sense vcm_ref", "XCS1 rsp5 vcm_ref"),
    ("XRF2 rf1 a1_bias", "XRF2 rf1 a1_tail"),
])
def test_broken_string_is_caught(netlist, old, new):
    assert old in netlist
    _, instances = read_cells(netlist.replace(old, new))["oscillator_core"]

    with pytest.raises(AssertionError):
        for ends in STRINGS.values():
            for first, last in ends:
                follow(instances, first, last)


def test_cli_writes_the_rendered_block(tmp_path, netlist):
    result = run_block(SIZING, tmp_path)

    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["oscillator_core.spice"]
    assert (tmp_path / "oscillator_core.spice").read_text() == netlist


# A sizing without a group or primitive that the schematic uses must be
# refused as a parameter fault, never rendered with a hole or left to crash.
@pytest.mark.parametrize("change, message", [
    ({"groups": {name: group for name, group in DESIGN.groups.items() if name != "filter"}}, "filter"),
    ({"primitives": {"pair": "pair_nmos"}}, "tail"),
    ({"name": "other_core"}, "other_core"),
])
def test_render_refuses_incomplete_sizing(change, message):
    with pytest.raises(params.ParameterError, match=message):
        block.render(dataclasses.replace(DESIGN, **change), PRIMITIVES)


def test_cli_refuses_incomplete_sizing(tmp_path):
    outdir = tmp_path / "cells"
    result = run_block(CASES / "no_filter_group.toml", outdir)

    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and "filter" in result.stderr
    assert "Traceback" not in result.stderr
    assert not outdir.exists()


def test_unused_group_is_refused():
    spare = block.Capacitors("cap_mim_m3_1", MIM, 5.0, 5.0, 1)

    with pytest.raises(params.ParameterError):
        block.render(dataclasses.replace(DESIGN, groups={**DESIGN.groups, "spare": spare}), PRIMITIVES)


def test_primitive_of_the_wrong_kind_is_refused():
    with pytest.raises(params.ParameterError):
        block.render(dataclasses.replace(DESIGN, primitives={"pair": "mirror_nmos", "tail": "mirror_nmos"}),
                     PRIMITIVES)


# SIZING BALANCE

def test_cmfb_balance():
    tail = PRIMITIVES[DESIGN.primitives["tail"]]
    load, diode, a1_tail = (DESIGN.groups[name] for name in ("load", "diode", "a1_tail"))

    # Finger ratios give current ratios only between equal units.
    assert (a1_tail.model, a1_tail.w, a1_tail.l) == (tail.model, tail.w, tail.l), "A1 tail unit differs from the tail mirror"
    assert (diode.model, diode.w, diode.l) == (load.model, load.w, load.l), "diode unit differs from the loads"

    tail_current = tail.out_fingers / tail.ref_fingers * DESIGN.ibias
    assert tail_current == pytest.approx(45e-6, rel=1e-9, abs=0)

    a1_side = a1_tail.fingers / tail.ref_fingers * DESIGN.ibias / 2
    needed = tail_current / 2 * diode.fingers / load.fingers
    assert a1_side == pytest.approx(needed, rel=1e-9, abs=0), (
        f"A1 carries {a1_side * 1e6:.3f} uA per side at balance, but the loads need {needed * 1e6:.3f} uA "
        f"in the diode to carry half the {tail_current * 1e6:.1f} uA tail each, so the tank common mode "
        f"would settle away from vcm_ref")


def test_largest_count_loads():
    assert block.load(CASES / "most_units.toml", PRIMITIVES).groups["filter"].units == 1000
