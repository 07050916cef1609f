import dataclasses
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from pistil import centroid, drawing, layout, params, placement, rings

PARAMS = "params/primitives.toml"
PARAMETER_SET = params.load(PARAMS)


def instance_rows(mag_path):
    """Finger origins by pattern letter, from the identify names M<row>_<column>_<letter>."""
    text = mag_path.read_text()
    found = re.findall(r"use \S+\s+M(\d+)_(\d+)_(\w)\s*\n(?:timestamp \d+\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)", text)
    return [(int(row), int(column), letter, int(x), int(y)) for row, column, letter, x, y in found]


# GATE WIRE

def finger_mag(path, left_gap, right_gap, contact="rect -46 501 46 547"):
    """A 0.5 um finger whose diffusion met1 stands left_gap and right_gap internal units off the channel."""
    path.write_text(f"""magic
tech sky130A
magscale 1 2
<< mvnmos >>
rect -50 -531 50 469
<< metal1 >>
{contact}
rect -102 -531 -62 469
rect -62 -519 {-50 - left_gap} 457
rect {50 + right_gap} -519 62 457
rect 62 -531 102 469
<< end >>
""")
    return path


# The wire is 64 units wide on the channel's centre, so a gap of 10 leaves
# exactly met1.2 (28 units) to the diffusion met1.
@pytest.mark.parametrize("left_gap, right_gap, start", [(10, 10, -519), (9, 10, 501), (10, 9, 501)])
def test_gate_wire_starts_at_the_contact_when_it_would_break_spacing(tmp_path, left_gap, right_gap, start):
    cell = layout.device_cell("finger", finger_mag(tmp_path / "finger.mag", left_gap, right_gap))

    assert cell.gate.y1 == start
    assert cell.gate.cx == 0


def test_short_finger_without_a_gate_contact_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no gate contact above the channel"):
        layout.device_cell("finger", finger_mag(tmp_path / "finger.mag", 9, 9, contact=""))


@pytest.mark.parametrize("name, length, runs_down", [("pair_nmos", 1.0, True), ("ota_pair", 0.5, False)])
def test_generated_finger_gate_wire_clears_the_diffusion(tmp_path, name, length, runs_down):
    """Longer gates keep the wire down the finger as the existing cells are drawn; a 0.5 um gate does not."""
    primitive = PARAMETER_SET[name]
    assert primitive.l == length
    cell = layout.generate_device(primitive, length, tmp_path)

    clearance = min(cell.gate.cx - drawing.WIRE // 2 - cell.left.x2, cell.right.x1 - cell.gate.cx - drawing.WIRE // 2)
    if runs_down:
        assert cell.gate.y1 < cell.left.y2 and clearance >= layout.METAL1_SPACE
    else:
        assert cell.gate.y1 >= cell.left.y2 and clearance < layout.METAL1_SPACE


# GUARD RING

def test_bare_ring_extracts_to_one_net(primitive_layouts, tmp_path):
    """Stands in for LVS of guard_ring, which signoff refuses for a cell with no device."""
    work = tmp_path / "extract"
    shutil.copytree(primitive_layouts / "mag", work)
    script = work / "extract.tcl"
    script.write_text("load guard_ring\nselect top cell\nextract all\next2spice lvs\n"
                      "ext2spice -o guard_ring.spice\nquit -noprompt\n")
    result = subprocess.run(drawing.magic_command() + [str(script)], cwd=work, capture_output=True, text=True,
                            timeout=300, stdin=subprocess.DEVNULL)
    assert result.returncode == 0
    netlist = [line for line in (work / "guard_ring.spice").read_text().splitlines()
               if line.strip() and not line.startswith("*")]
    assert netlist == [".subckt guard_ring ring", ".ends"]


def test_bad_parameter_set_writes_no_layout(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('kit = "nokit"\n')
    assert layout.main([str(bad), str(tmp_path / "mag"), str(tmp_path / "gds")]) == 1
    assert not (tmp_path / "mag").exists() and not (tmp_path / "gds").exists()


def test_unknown_cell_writes_no_layout(tmp_path):
    assert layout.main([PARAMS, str(tmp_path / "mag"), str(tmp_path / "gds"), "no_such_cell"]) == 1
    assert not (tmp_path / "mag").exists()


def test_rebuild_replaces_the_earlier_cell(tmp_path):
    primitive = params.load(PARAMS)["pair_nmos"]
    smaller = dataclasses.replace(primitive, fingers=2, rows=1)
    layout.build(primitive, tmp_path / "mag", tmp_path / "gds")

    layout.build(smaller, tmp_path / "mag", tmp_path / "gds")

    fingers = instance_rows(tmp_path / "mag" / "pair_nmos.mag")
    assert len(fingers) == sum(len(row) for row in placement.rows_for(smaller))


# TAP ROWS

@pytest.mark.parametrize("name, changes", [
    ("pair_nmos", {"fingers": 8, "rows": 4}),
    ("mirror_nmos", {"ref_fingers": 3, "out_fingers": 24, "rows": 3}),
    ("pair_pmos", {"fingers": 6, "rows": 3}),
])
def test_rows_past_two_get_tap_rows(tmp_path, name, changes):
    parameter_set = params.load(PARAMS)
    primitive = dataclasses.replace(parameter_set[name], **changes)
    gds = layout.build(primitive, tmp_path / "mag", tmp_path / "gds")

    drawn = kdb.Layout()
    drawn.read(str(gds))
    tap = kdb.Region(drawn.top_cell().shapes(drawn.find_layer(*rings.LAYERS["tap"]))).merged()
    assert [polygon.holes() for polygon in tap.each()] == [primitive.rows]
    assert [result.line for result in rings.check(gds, parameter_set)] == [
        f"PASS {name}: closed {primitive.ring} ring"]
    verdict = centroid.check_cell(name, tmp_path / "mag", len(primitive.counts))
    assert verdict.problems == [] and verdict.spread < 0.001


def test_two_rows_get_no_tap_row(primitive_layouts):
    drawn = kdb.Layout()
    drawn.read(str(primitive_layouts / "gds" / "mirror_nmos.gds"))
    tap = kdb.Region(drawn.top_cell().shapes(drawn.find_layer(*rings.LAYERS["tap"]))).merged()
    assert [polygon.holes() for polygon in tap.each()] == [1]


@pytest.mark.parametrize("name", [name for name, primitive in PARAMETER_SET.primitives.items()
                                  if primitive.kind not in ("guard_ring", "cap_array", "res_string")
                                  and primitive.rows > layout.ROWS_WITHOUT_TAPS])
def test_set_cells_past_two_rows_have_tap_rows(primitive_layouts, name):
    drawn = kdb.Layout()
    drawn.read(str(primitive_layouts / "gds" / f"{name}.gds"))
    tap = kdb.Region(drawn.top_cell().shapes(drawn.find_layer(*rings.LAYERS["tap"]))).merged()
    assert [polygon.holes() for polygon in tap.each()] == [PARAMETER_SET[name].rows]
