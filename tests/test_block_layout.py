import re
import shutil

import pytest

from pistil import block_layout, drawing
from pistil.block_layout import LayoutError, Rect, Wire

NETLIST = """\
.subckt core a b vdd vss
Xone a b vss one
Xtwo b a vdd vss two
.ends core
.subckt one d g s
.ends one
.subckt two x y p q
.ends two
"""


# BLOCK NETLIST

def test_instances_with_their_nets():
    ports, instances = block_layout.read_block(NETLIST, "core")
    assert ports == ["a", "b", "vdd", "vss"]
    assert [(i.name, i.cell, i.nets) for i in instances] == [
        ("Xone", "one", {"d": "a", "g": "b", "s": "vss"}),
        ("Xtwo", "two", {"x": "b", "y": "a", "p": "vdd", "q": "vss"}),
    ]


def test_comment_lines_are_skipped():
    ports, instances = block_layout.read_block(NETLIST.replace("Xone a b vss one", "* LOADS\nXone a b vss one"), "core")
    assert [instance.name for instance in instances] == ["Xone", "Xtwo"]


def test_continuation_lines_join():
    ports, instances = block_layout.read_block(NETLIST.replace("Xone a b vss one", "Xone a\n+ b vss one"), "core")
    assert instances[0].nets == {"d": "a", "g": "b", "s": "vss"}


@pytest.mark.parametrize("text, says", [
    (NETLIST.replace("Xone a b vss one", "M1 a b vss vss nfet"), "not a primitive instance"),
    (NETLIST.replace("Xone a b vss one", "Xone a b one"), "gives 2 nodes"),
    (NETLIST.replace("Xone a b vss one", "Xone a b vss three"), "expected one subcircuit three, found 0"),
    (NETLIST.replace(".ends core\n", ""), "core holds another .subckt"),
    (NETLIST.replace(".ends two\n", ""), "has no .ends"),
    (NETLIST.replace(".subckt core", ".subckt other").replace(".ends core", ".ends other"), "expected one subcircuit core, found 0"),
    ("+ a b\n", "continuation"),
])
def test_bad_netlist_fails(text, says):
    with pytest.raises(LayoutError, match=says):
        block_layout.read_block(text, "core")


# SPACING

def wire(net, x1, x2):
    return Wire(net, "metal3", Rect(x1, 0, x2, 80))


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_at_the_limit_passes_and_one_unit_less_fails(order):
    block_layout.check_spacing([wire("a", 0, 100), wire("b", 160, 200)][::order], "metal3", 60)
    with pytest.raises(LayoutError, match="within 60"):
        block_layout.check_spacing([wire("a", 0, 100), wire("b", 159, 200)][::order], "metal3", 60)


def test_same_net_and_other_layers_may_touch():
    block_layout.check_spacing([wire("a", 0, 100), wire("a", 50, 200)], "metal3", 60)
    block_layout.check_spacing([wire("a", 0, 100), wire("a", 100, 200)], "metal3", 60)
    block_layout.check_spacing([wire("a", 0, 100), Wire("b", "metal4", Rect(0, 0, 100, 80))], "metal3", 60)


@pytest.mark.parametrize("order", [1, -1])
def test_same_net_apart_by_less_than_the_spacing_fails(order):
    block_layout.check_spacing([wire("a", 0, 100), wire("a", 160, 200)][::order], "metal3", 60)
    with pytest.raises(LayoutError, match="within 60"):
        block_layout.check_spacing([wire("a", 0, 100), wire("a", 101, 200)][::order], "metal3", 60)


# FLOORPLAN

def test_transform_of_each_orientation():
    rect = Rect(10, 20, 30, 60)
    assert block_layout.transform(rect, "0", 5, 5) == Rect(15, 25, 35, 65)
    assert block_layout.transform(rect, "h", 0, 0) == Rect(-30, 20, -10, 60)
    assert block_layout.transform(rect, "v", 0, 0) == Rect(10, -60, 30, -20)
    assert block_layout.transform(rect, "180", 0, 0) == Rect(-30, -60, -10, -20)


def views():
    """One's d and two's y on tank net a, left of the axis; one's g and two's x on b, right of it."""
    def label(x, y):
        return block_layout.Label("via1", Rect(x, y, x + 64, y + 64))

    one = block_layout.CellView("one", Rect(0, 0, 1000, 1000))
    one.labels = {"d": label(100, 200), "g": label(836, 200), "s": label(100, 400)}
    two = block_layout.CellView("two", Rect(0, 0, 1000, 1000))
    two.labels = {"x": label(836, 200), "y": label(100, 200), "p": label(100, 400), "q": label(100, 600)}
    three = block_layout.CellView("three", Rect(0, 0, 600, 2000))
    three.labels = {"m": label(536, 1700), "b": block_layout.Label("metal1", Rect(560, 0, 600, 40))}
    return {"one": one, "two": two, "three": three}


def floorplan(**changes):
    plan = {"column": [["one", "0"], ["two", "v"]], "beside": [], "channel": ["vss", "vdd"], "axis": ["a", "b"],
            "top": ["a", "b"], "ground": "vss", "inner_labels": []}
    plan.update(changes)
    return plan


def bus_boxes(tcl):
    """Every met4 rectangle that the script paints."""
    found = re.findall(r"box values (-?\d+) (-?\d+) (-?\d+) (-?\d+)\npaint metal4", tcl)
    return [Rect(*map(int, box)) for box in found]


def test_matched_cells_centre_on_the_axis_and_the_tank_buses_mirror():
    ports, instances = block_layout.read_block(NETLIST, "core")
    tcl, placed, ring = block_layout.draw_block("core", ports, instances, views(), floorplan())
    assert [item.instance.name for item in placed] == ["Xone", "Xtwo"]
    assert all(abs(item.box.x1 + item.box.x2) <= 1 for item in placed)
    assert placed[1].box.y2 <= placed[0].box.y1 - block_layout.CELL_GAP
    buses = bus_boxes(tcl)
    tank_x = 500 + block_layout.CHANNEL_MARGIN + block_layout.BUS // 2
    left = [box for box in buses if box.cx == -tank_x]
    right = [box for box in buses if box.cx == tank_x]
    assert len(left) == len(right) == 1 and (left[0].y1, left[0].y2) == (right[0].y1, right[0].y2)
    assert ring.x1 < -tank_x - 2 * block_layout.BUS_PITCH and "label a c metal4" in tcl and "port make 4" in tcl


def test_ground_mirrors_beside_the_other_tank_bus():
    ports, instances = block_layout.read_block(NETLIST, "core")
    tcl, _, _ = block_layout.draw_block("core", ports, instances, views(), floorplan())
    shield = 500 + block_layout.CHANNEL_MARGIN + block_layout.BUS // 2 + block_layout.BUS_PITCH
    assert {box.cx for box in bus_boxes(tcl)} >= {-shield, shield}


@pytest.mark.parametrize("changes, says", [
    ({"column": [["one", "0"]]}, "column and beside list"),
    ({"channel": ["vss"]}, "channel and axis list"),
    ({"channel": ["vdd", "vss"]}, "ground"),
    ({"ground": "a"}, "ground"),
    ({"inner_labels": ["vdd"]}, "no bus of its own"),
])
def test_bad_floorplan_fails(changes, says):
    ports, instances = block_layout.read_block(NETLIST, "core")
    with pytest.raises(LayoutError, match=says):
        block_layout.draw_block("core", ports, instances, views(), floorplan(**changes))


def test_tank_port_on_the_far_side_of_the_axis_fails():
    ports, instances = block_layout.read_block(NETLIST, "core")
    cells = views()
    cells["one"].labels["g"] = block_layout.Label("via1", Rect(100, 600, 164, 664))
    with pytest.raises(LayoutError, match="far side of the axis"):
        block_layout.draw_block("core", ports, instances, cells, floorplan())


def test_unreachable_label_layer_fails():
    ports, instances = block_layout.read_block(NETLIST, "core")
    cells = views()
    cells["one"].labels["s"] = block_layout.Label("poly", Rect(0, 0, 10, 10))
    with pytest.raises(LayoutError, match="cannot reach"):
        block_layout.draw_block("core", ports, instances, cells, floorplan())


def test_missing_label_fails():
    ports, instances = block_layout.read_block(NETLIST, "core")
    cells = views()
    del cells["two"].labels["q"]
    with pytest.raises(LayoutError, match="has no label q"):
        block_layout.draw_block("core", ports, instances, cells, floorplan())


@pytest.mark.parametrize("gap, passes", [(0, True), (1, False)])
def test_stub_must_clear_a_pad_of_another_net(gap, passes):
    """The stub of s runs left past the met3 pad of d; a pad is as much an obstacle as a stub."""
    ports, instances = block_layout.read_block(NETLIST, "core")
    cells = views()
    cells["one"].labels["d"] = block_layout.Label("metal3", Rect(0, 400, 200, 600))
    centre = 400 - block_layout.METAL3_SPACE - block_layout.STUB // 2 + gap
    cells["one"].labels["s"] = block_layout.Label("via1", Rect(300, centre - 32, 364, centre + 32))
    if passes:
        block_layout.draw_block("core", ports, instances, cells, floorplan())
    else:
        with pytest.raises(LayoutError, match="metal3: "):
            block_layout.draw_block("core", ports, instances, cells, floorplan())


# CELLS BESIDE THE COLUMN

BESIDE = NETLIST.replace(".ends core\n", "Xthree vdd vss three\n.ends core\n") + ".subckt three m b\n.ends three\n"


@pytest.mark.parametrize("side", ["left", "right"])
def test_beside_cell_clears_the_column_and_the_buses(side):
    ports, instances = block_layout.read_block(BESIDE, "core")
    tcl, placed, _ = block_layout.draw_block("core", ports, instances, views(),
                                             floorplan(beside=[["three", "0", side, "top"]]))
    three, column = placed[-1], placed[:2]
    buses = bus_boxes(tcl)
    if side == "left":
        assert three.box.x2 <= min(box.x1 for box in buses) - block_layout.CHANNEL_MARGIN
    else:
        assert three.box.x1 >= max(item.box.x2 for item in column) + block_layout.CELL_GAP
    assert three.box.y2 == column[0].box.y2


def test_beside_cells_that_do_not_fit_fail():
    ports, instances = block_layout.read_block(BESIDE.replace("Xthree vdd vss three", "Xthree vdd vss three\n"
                                                              "Xfour vdd vss four") + ".subckt four m b\n.ends four\n",
                                               "core")
    cells = views()
    cells["four"] = block_layout.CellView("four", Rect(0, 0, 600, 2000), dict(cells["three"].labels))
    plan = floorplan(beside=[["three", "0", "left", "top"], ["four", "0", "left", "bottom"]])
    with pytest.raises(LayoutError, match="overlap"):
        block_layout.draw_block("core", ports, instances, cells, plan)


def test_ring_port_slides_along_its_ring_past_another_stub():
    ports, instances = block_layout.read_block(BESIDE, "core")
    cells = views()
    cells["three"].labels["m"] = block_layout.Label("via1", Rect(536, 0, 600, 64))
    cells["two"].labels["p"] = block_layout.Label("via1", Rect(100, 600, 164, 664))
    cells["two"].labels["q"] = block_layout.Label("via1", Rect(100, 800, 164, 864))
    tcl, _, _ = block_layout.draw_block("core", ports, instances, cells, floorplan(beside=[["three", "0", "right", "top"]]))
    vias = re.findall(r"box values -?\d+ (-?\d+) -?\d+ (-?\d+)\npaint via1", tcl)
    label_y = -2000 + 20
    centres = {(int(y1) + int(y2)) // 2 for y1, y2 in vias}
    assert label_y not in centres
    assert any(centre > label_y and (centre - label_y) % block_layout.SLIDE == 0 for centre in centres)


def test_ring_port_with_no_free_height_fails():
    ports, instances = block_layout.read_block(BESIDE, "core")
    cells = views()
    cells["three"] = block_layout.CellView("three", Rect(0, 0, 600, 200), {
        "m": block_layout.Label("via1", Rect(536, 0, 600, 64)),
        "b": block_layout.Label("metal1", Rect(560, 0, 600, 40))})
    with pytest.raises(LayoutError, match="no free height"):
        block_layout.draw_block("core", ports, instances, cells, floorplan(beside=[["three", "0", "right", "top"]]))


def test_floorplan_file_errors(tmp_path):
    path = tmp_path / "block.toml"
    path.write_text('name = "core"\n')
    with pytest.raises(LayoutError, match="no \\[layout\\]"):
        block_layout.read_floorplan(path)
    path.write_text('name = "core"\n[layout]\ncolumn = [["one", "90"]]\nbeside = []\nchannel = ["vss"]\n'
                    'axis = ["a", "b"]\ntop = []\nground = "vss"\ninner_labels = []\n')
    with pytest.raises(LayoutError, match="orientation"):
        block_layout.read_floorplan(path)
    path.write_text(path.read_text().replace('"90"', '"0"').replace("beside = []", 'beside = [["two", "0", "up", "top"]]'))
    with pytest.raises(LayoutError, match="side of"):
        block_layout.read_floorplan(path)


# LABELS ON THE DRAWN BLOCK
# Design review R14: every port and the inner nets that the benches and the loop probe
# reach by name must be named in the top cell's own extraction.
NAMED_NETS = ["tank_p", "tank_n", "ibias", "vcm_ref", "avdd", "avss", "pgate", "tail", "a1_tail", "a1_bias",
              "cm_sense"]
NODE = re.compile(r'^(?:node|substrate) "([^"]+)"', re.MULTILINE)


def top_nodes(drawn_block, folder, deleted=None):
    """Node names of the block's top cell as Magic extracts it, from a copy of the cells.

    A deleted label goes with the port line that follows it, if any.
    """
    shutil.copytree(drawn_block / "mag", folder)
    if deleted:
        cell = folder / "oscillator_core.mag"
        lines = cell.read_text().splitlines()
        found = [index for index, line in enumerate(lines)
                 if re.match(r"[rf]label\s", line) and line.split()[-1] == deleted]
        assert len(found) == 1, f"{deleted} is labelled {len(found)} times"
        index = found[0]
        end = index + 2 if index + 1 < len(lines) and lines[index + 1].startswith("port ") else index + 1
        cell.write_text("\n".join(lines[:index] + lines[end:]) + "\n")

    (folder / "oscillator_core.ext").unlink(missing_ok=True)
    drawing.run_magic('drc off\nload oscillator_core\nselect top cell\nextract all\nputs "PISTIL DONE"', folder)
    return set(NODE.findall((folder / "oscillator_core.ext").read_text()))


def test_drawn_block_names_every_labelled_net(drawn_block, tmp_path):
    nodes = top_nodes(drawn_block, tmp_path / "mag")
    assert [net for net in NAMED_NETS if net not in nodes] == []


@pytest.mark.parametrize("deleted", NAMED_NETS)
def test_drawn_block_without_a_label_misses_its_name(drawn_block, tmp_path, deleted):
    nodes = top_nodes(drawn_block, tmp_path / "mag", deleted)
    assert [net for net in NAMED_NETS if net not in nodes] == [deleted]
