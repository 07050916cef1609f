import re
import shutil

import pytest

from pistil import block_layout, layout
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
    block_layout.check_spacing([wire("a", 0, 100), Wire("b", "metal4", Rect(0, 0, 100, 80))], "metal3", 60)


# FLOORPLAN

def test_transform_of_each_orientation():
    rect = Rect(10, 20, 30, 60)
    assert block_layout.transform(rect, "0", 5, 5) == Rect(15, 25, 35, 65)
    assert block_layout.transform(rect, "h", 0, 0) == Rect(-30, 20, -10, 60)
    assert block_layout.transform(rect, "v", 0, 0) == Rect(10, -60, 30, -20)
    assert block_layout.transform(rect, "180", 0, 0) == Rect(-30, -60, -10, -20)


def views():
    view = block_layout.CellView("one", Rect(0, 0, 1000, 1000))
    for index, port in enumerate(("d", "g", "s")):
        view.labels[port] = block_layout.Label("via1", Rect(100, 200 + 200 * index, 164, 264 + 200 * index))
    other = block_layout.CellView("two", Rect(0, 0, 1000, 1000))
    for index, port in enumerate(("x", "y", "p", "q")):
        other.labels[port] = block_layout.Label("via1", Rect(100, 200 + 200 * index, 164, 264 + 200 * index))
    return {"one": view, "two": other}


def floorplan(**changes):
    plan = {"column": [["one", "0"], ["two", "v"]], "channel": ["vdd", "a", "b", "vss"], "axis": ["a", "b"],
            "top": ["a", "b"], "ground": "vss", "inner_labels": []}
    plan.update(changes)
    return plan


def test_two_cells_route_and_stack_downwards():
    ports, instances = block_layout.read_block(NETLIST, "core")
    tcl, placed, ring = block_layout.draw_block("core", ports, instances, views(), floorplan())
    assert [item.instance.name for item in placed] == ["Xone", "Xtwo"]
    assert placed[1].box.y2 <= placed[0].box.y1 - block_layout.CELL_GAP
    assert all(item.box.x1 > 0 for item in placed)
    assert ring.x1 < -block_layout.BUS_PITCH and "label a c metal4" in tcl and "port make 4" in tcl


@pytest.mark.parametrize("changes, says", [
    ({"column": [["one", "0"]]}, "columns list"),
    ({"channel": ["vdd", "a", "b"]}, "channel lists"),
    ({"ground": "a"}, "ground"),
    ({"inner_labels": ["vdd"]}, "no bus of its own"),
])
def test_bad_floorplan_fails(changes, says):
    ports, instances = block_layout.read_block(NETLIST, "core")
    with pytest.raises(LayoutError, match=says):
        block_layout.draw_block("core", ports, instances, views(), floorplan(**changes))


def test_unreachable_label_layer_fails():
    ports, instances = block_layout.read_block(NETLIST, "core")
    cells = views()
    cells["one"].labels["g"] = block_layout.Label("poly", Rect(0, 0, 10, 10))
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
    """The stub of g runs left past the met3 pad of d; a pad is as much an obstacle as a stub."""
    ports, instances = block_layout.read_block(NETLIST, "core")
    cells = views()
    cells["one"].labels["d"] = block_layout.Label("metal3", Rect(0, 400, 200, 600))
    cells["one"].labels["s"] = block_layout.Label("via1", Rect(100, 900, 164, 964))
    centre = 400 - block_layout.METAL3_SPACE - block_layout.STUB // 2 + gap
    cells["one"].labels["g"] = block_layout.Label("via1", Rect(300, centre - 32, 364, centre + 32))
    if passes:
        block_layout.draw_block("core", ports, instances, cells, floorplan())
    else:
        with pytest.raises(LayoutError, match="metal3: "):
            block_layout.draw_block("core", ports, instances, cells, floorplan())


def test_floorplan_file_errors(tmp_path):
    path = tmp_path / "block.toml"
    path.write_text('name = "core"\n')
    with pytest.raises(LayoutError, match="no \\[layout\\]"):
        block_layout.read_floorplan(path)
    path.write_text('name = "core"\n[layout]\ncolumn = [["one", "90"]]\nchannel = []\naxis = ["a", "b"]\n'
                    'top = []\nground = "vss"\ninner_labels = []\n')
    with pytest.raises(LayoutError, match="orientation"):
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
    layout.run_magic('drc off\nload oscillator_core\nselect top cell\nextract all\nputs "PISTIL DONE"', folder)
    return set(NODE.findall((folder / "oscillator_core.ext").read_text()))


def test_drawn_block_names_every_labelled_net(drawn_block, tmp_path):
    nodes = top_nodes(drawn_block, tmp_path / "mag")
    assert [net for net in NAMED_NETS if net not in nodes] == []


@pytest.mark.parametrize("deleted", NAMED_NETS)
def test_drawn_block_without_a_label_misses_its_name(drawn_block, tmp_path, deleted):
    nodes = top_nodes(drawn_block, tmp_path / "mag", deleted)
    assert [net for net in NAMED_NETS if net not in nodes] == [deleted]
