import math
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import pytest

from pistil import drawing, params, passives, placement, schematic

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = params.load(ROOT / "params" / "primitives.toml")
PASSIVE_CELLS = [name for name, primitive in PARAMETERS.primitives.items()
                 if primitive.kind in ("cap_array", "res_string")]
CAP_BENCH = (ROOT / "benches" / "primitives" / "cap_array.sp").read_text()
RES_BENCH = (ROOT / "benches" / "primitives" / "res_string.sp").read_text()
CAP_FIGURES = ["c1_ff", "c2_ff", "ratio"]
RES_FIGURES = ["r1_mohm", "r2_mohm", "ratio"]

# cap_mim_m3_1 at tt: 2 fF/um2 over the drawn plate grown by 0.15 um each way
MIM_DENSITY_FF = 2.0
MIM_GROWTH = 0.15

# res_xhigh_po at tt, from models_resistors.spice
SHEET = 2000.0
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING = 0.0672    # per um of width under 0.69 um
HEAD = 188.2         # ohm um
HEAD_WIDTH = 1.41
SUBSTRATE = (1.2, 41.26e-3, 8.697e-3, 24.0, 39.86)


def supplied(deck, cell, library=None):
    """The deck with what signoff supplies placed under its title line."""
    title, body = deck.split("\n", 1)
    header = [f".lib {library} tt"] if library else []
    return "\n".join([title, *header, cell, body])


# HAND FIGURES

def unit_capacitance_ff(primitive):
    return MIM_DENSITY_FF * (primitive.w + MIM_GROWTH) * (primitive.l + MIM_GROWTH)


def substrate_factor(volts):
    """Body factor of a segment whose r1 end sits at the given voltage above the body."""
    offset, scale, slope, plateau, shift = SUBSTRATE
    bias = min(-2 * volts, plateau)
    return (offset + scale * math.tanh(slope * (bias + shift))) / (offset + scale * math.tanh(slope * shift))


def segment_ohms(width, length, volts):
    effective = width - WIDTH_LOSS - CROWDING * max(0.69 - width, 0)
    body = SHEET * (length - LENGTH_LOSS) / effective
    head = HEAD / (effective + HEAD_WIDTH)
    return body * substrate_factor(volts) + 2 * head


def test_hand_figures_by_themselves():
    cap = PARAMETERS["cap_array"]
    assert unit_capacitance_ff(cap) == pytest.approx(76.632, abs=1e-3)
    assert segment_ohms(0.35, 200.0, 0.0) == pytest.approx(1474750.7 + 223.9, rel=1e-6)
    assert substrate_factor(1.5) == pytest.approx(0.99921, abs=1e-5)


# SCHEMATICS

def instances(primitive):
    lines = schematic.render(primitive).splitlines()
    assert lines[0].split() == [".subckt", primitive.name, *primitive.ports]
    assert lines[-1].split() == [".ends", primitive.name]
    return [line.split() for line in lines[1:-1]]


def test_cap_array_schematic_has_one_unit_per_slot():
    primitive = PARAMETERS["cap_array"]
    found = instances(primitive)
    slots = schematic.slots(primitive)

    assert [fields[0] for fields in found] == [f"X{slot.name}" for slot in slots]
    nets = {"A": ["top1", "bottom"], "B": ["top2", "bottom"], "D": ["b", "b"]}
    for fields, slot in zip(found, slots):
        assert fields[1:3] == nets[slot.label]
        assert fields[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=6.04", "l=6.04"]
    assert Counter(slot.label for slot in slots) == {"A": 2, "B": 2, "D": 12}


def test_res_string_schematic_runs_each_string_in_slot_order():
    primitive = PARAMETERS["res_string"]
    found = instances(primitive)
    slots = schematic.slots(primitive)

    assert [fields[0] for fields in found] == [f"X{slot.name}" for slot in slots]
    for fields in found:
        assert fields[3:] == ["b", "sky130_fd_pr__res_xhigh_po_0p35", f"l={primitive.l:g}"]
    dummies = [fields[1:3] for fields, slot in zip(found, slots) if slot.label == placement.DUMMY]
    assert dummies == [["b", "b"]] * 2

    for index, letter in enumerate("AB", start=1):
        chain = [fields[1:3] for fields, slot in zip(found, slots) if slot.label == letter]
        assert len(chain) == primitive.segments
        assert chain[0][0] == f"r{index}p" and chain[-1][1] == f"r{index}n"
        for before, after in zip(chain, chain[1:]):
            assert before[1] == after[0]
        inner = [net for pair in chain for net in pair][1:-1]
        assert len(set(inner)) == primitive.segments - 1


# BENCH KNOWN ANSWERS

def test_cap_bench_reads_the_kit_formula(ngspice, kit_library):
    primitive = PARAMETERS["cap_array"]
    found = ngspice(supplied(CAP_BENCH, schematic.render(primitive), kit_library), CAP_FIGURES)

    expected = 2 * unit_capacitance_ff(primitive)
    assert found["c1_ff"] == pytest.approx(expected, rel=1e-5)
    assert found["c2_ff"] == pytest.approx(expected, rel=1e-5)
    assert found["ratio"] == pytest.approx(1.0, abs=1e-6)


def test_cap_bench_sense(ngspice):
    """Unequal stand-in capacitors, with capacitance to b that must not show."""
    cell = """\
.subckt cap_array top1 top2 bottom b
C1 top1 bottom 100f
C2 top2 bottom 50f
Cbottom bottom b 1p
Ctop top1 b 1p
.ends cap_array
"""
    found = ngspice(supplied(CAP_BENCH, cell), CAP_FIGURES)

    assert found["c1_ff"] == pytest.approx(100.0, rel=1e-6)
    assert found["c2_ff"] == pytest.approx(50.0, rel=1e-6)
    assert found["ratio"] == pytest.approx(2.0, rel=1e-6)


def test_res_bench_reads_the_model_by_hand(ngspice, kit_library):
    # ngspice turns the model's body into a behavioural resistor, which drops
    # its tc1 and tc2, so the figure at 27 C carries no temperature term.
    primitive = PARAMETERS["res_string"]
    found = ngspice(supplied(RES_BENCH, schematic.render(primitive), kit_library), RES_FIGURES)

    expected = primitive.segments * segment_ohms(0.35, primitive.l, 1.5) / 1e6
    assert found["r1_mohm"] == pytest.approx(expected, rel=1e-5)
    assert found["r2_mohm"] == pytest.approx(expected, rel=1e-5)
    assert found["ratio"] == pytest.approx(1.0, abs=1e-6)


def test_res_bench_sense(ngspice):
    cell = """\
.subckt res_string r1p r1n r2p r2n b
R1 r1p r1n 10Meg
R2 r2p r2n 5Meg
.ends res_string
"""
    found = ngspice(supplied(RES_BENCH, cell), RES_FIGURES)

    assert found["r1_mohm"] == pytest.approx(10.0, rel=1e-6)
    assert found["r2_mohm"] == pytest.approx(5.0, rel=1e-6)
    assert found["ratio"] == pytest.approx(2.0, rel=1e-6)


# LAYOUTS

@pytest.fixture(scope="module")
def built(primitive_layouts, tmp_path_factory):
    """A copy of the built layouts, because Magic writes its extraction beside them."""
    root = tmp_path_factory.mktemp("passives")
    shutil.copytree(primitive_layouts / "mag", root / "mag")
    return root


def extracted(root, name):
    """Flat Magic extraction with coupling capacitance: (devices, capacitors) as net tuples."""
    script = root / "mag" / f"extract_{name}.tcl"
    script.write_text(f"load {name}\nflatten {name}_flat\nload {name}_flat\nselect top cell\n"
                      f"extract no resistance\nextract all\next2spice lvs\next2spice cthresh 0\n"
                      f"ext2spice -o {name}_flat.spice\nquit -noprompt\n")
    result = subprocess.run(drawing.magic_command() + [str(script)], cwd=root / "mag", capture_output=True,
                            text=True, timeout=300, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:]
    devices, capacitors = [], {}
    for line in (root / "mag" / f"{name}_flat.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            devices.append(fields[1:])
        elif fields and fields[0].startswith("C"):
            capacitors[frozenset(fields[1:3])] = float(fields[3].rstrip("f"))
    return devices, capacitors


def placed_units(mag_path):
    """(row, column, letter) of every unit, from the instance names C<row>_<column>_<letter> or R..."""
    return re.findall(r"^use \S+\s+[CR](\d+)_(\d+)_(\w)\s*$", mag_path.read_text(), re.MULTILINE)


@pytest.mark.parametrize("name", PASSIVE_CELLS)
def test_one_instance_per_slot(built, name):
    pattern = placement.rows_for(PARAMETERS[name])
    units = placed_units(built / "mag" / f"{name}.mag")

    assert sorted((int(row), int(column), letter) for row, column, letter in units) == sorted(
        (row, column, letter) for row, labels in enumerate(pattern) for column, letter in enumerate(labels))


def test_top_plates_see_the_same_bottom_wiring(built):
    """The crossing at the centre is the only part of the wiring that top1 and top2 do not share."""
    _, capacitors = extracted(built, "cap_array")

    first = capacitors[frozenset(("top1", "bottom"))]
    second = capacitors[frozenset(("top2", "bottom"))]
    assert first > 1.0
    assert first == pytest.approx(second, abs=0.02)


# PORT PADS

LABEL = re.compile(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$", re.MULTILINE)


def ring_outer(mag_path):
    """Outer box of the ring's met1, the widest met1 of the cell's own paint."""
    metal = drawing.read_mag(mag_path)["metal1"]
    return drawing.Rect(min(r.x1 for r in metal), min(r.y1 for r in metal),
                       max(r.x2 for r in metal), max(r.y2 for r in metal))


@pytest.mark.parametrize("name", PASSIVE_CELLS)
def test_pads_stand_in_a_column_on_each_side_of_the_ring(built, name):
    primitive = PARAMETERS[name]
    pads = passives.port_pads(primitive, built / "mag")
    outer = ring_outer(built / "mag" / f"{name}.mag")

    assert list(pads) == [net for net in primitive.ports if net != "b"]
    for net, pad in pads.items():
        assert pad.layer == "metal3"
        assert (pad.rect.x2 - pad.rect.x1, pad.rect.y2 - pad.rect.y1) == (passives.PAD, passives.PAD)
        if net in primitive.right:
            assert pad.rect.x1 == outer.x2 + passives.PAD_CLEARANCE
        else:
            assert pad.rect.x2 == outer.x1 - passives.PAD_CLEARANCE
    for side in (False, True):
        heights = sorted((pad.rect.y1 + pad.rect.y2) / 2 for net, pad in pads.items() if (net in primitive.right) == side)
        assert all(upper - lower >= passives.PAD_PITCH for lower, upper in zip(heights, heights[1:]))


def test_mirrored_tank_ends_of_the_sense_strings(built):
    """r1p leaves on the left and r2p on the right, one segment pitch from each other's mirror image."""
    primitive = PARAMETERS["res_string"]
    pads = passives.port_pads(primitive, built / "mag")
    outer = ring_outer(built / "mag" / f"{primitive.name}.mag")
    left = outer.x1 - pads["r1p"].rect.x2
    right = pads["r2p"].rect.x1 - outer.x2
    assert left == right == passives.PAD_CLEARANCE


def test_top_plates_leave_on_mirrored_sides(built):
    primitive = PARAMETERS["cap_array"]
    pads = passives.port_pads(primitive, built / "mag")
    outer = ring_outer(built / "mag" / f"{primitive.name}.mag")
    top1, top2 = pads["top1"].rect, pads["top2"].rect
    assert (top1.y1, top1.y2) == (top2.y1, top2.y2)
    assert outer.x1 - top1.x2 == top2.x1 - outer.x2


@pytest.mark.parametrize("name", PASSIVE_CELLS)
def test_body_label_on_the_ring_clear_of_the_pads(built, name):
    text = (built / "mag" / f"{name}.mag").read_text()
    labels = {net: (layer, drawing.Rect(*map(int, box))) for layer, *box, net in LABEL.findall(text)}
    outer = ring_outer(built / "mag" / f"{name}.mag")
    layer, body = labels["b"]

    assert layer == "metal1"
    assert (body.x1, body.x2) == (outer.x1, outer.x1 + drawing.RING_TAP)
    assert outer.y1 <= body.y1 and body.y2 <= outer.y2
    middle = (body.y1 + body.y2) / 2
    for net, (_, rect) in labels.items():
        if net != "b":
            assert abs(middle - (rect.y1 + rect.y2) / 2) >= passives.PAD_PITCH, net


def labelled(pad_heights, height=4000):
    """Tcl of label_ports for a made-up cell with pads at the given heights and a ring of the given height."""
    primitive = SimpleNamespace(name="made_up", ports=tuple(f"p{index}" for index in range(len(pad_heights))) + ("b",))
    outer = drawing.Rect(0, 0, 2000, height)
    pads = {f"p{index}": ("metal3", passives.pad_rect(outer, y)) for index, y in enumerate(pad_heights)}
    script = drawing.Drawing()
    passives.label_ports(script, primitive, pads, outer)
    return script.tcl()


@pytest.mark.parametrize("second, passes", [(1400, True), (1399, False)])
def test_pad_pitch_limit(second, passes):
    if passes:
        assert "label b c metal1" in labelled([1000, second])
    else:
        with pytest.raises(ValueError, match=r"made_up: port pads closer than 400 apart at \[1000, 1399\]"):
            labelled([1000, second])


@pytest.mark.parametrize("heights", [[1000, 1400], [1400, 1000]])
def test_body_label_takes_the_lowest_clear_height(heights):
    # Ring bottom plus half a tap is 60, within 400 of neither pad, in either order.
    assert "box values 0 0 120 120\nlabel b c metal1" in labelled(heights)


@pytest.mark.parametrize("height, clear", [(520, True), (519, False)])
def test_body_label_needs_room_beside_the_pads(height, clear):
    # One pad at 60 leaves 460 for b, whose tap reaches 60 above it.
    if clear:
        assert "box values 0 400 120 520\nlabel b c metal1" in labelled([60], height)
    else:
        with pytest.raises(ValueError, match=r"made_up: no height on the ring's left side is clear of the pads"):
            labelled([60], height)


def test_pads_of_a_missing_cell_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no built cell"):
        passives.port_pads(PARAMETERS["filter_cap"], tmp_path)


def test_pads_of_an_unlabelled_cell_fail(built, tmp_path):
    text = (built / "mag" / "bias_cap.mag").read_text()
    trimmed = re.sub(r"^rlabel \S+ .* top1\n", "", text, flags=re.MULTILINE)
    assert trimmed != text
    (tmp_path / "bias_cap.mag").write_text(trimmed)

    with pytest.raises(ValueError, match="no label for top1"):
        passives.port_pads(PARAMETERS["bias_cap"], tmp_path)
