import dataclasses
import subprocess
import sys

import klayout.db as kdb
import pytest

from pistil import layout, params, rings

PARAMS = "params/primitives.toml"
N_RING_PARAMS = "tests/cases/rings/n_guard_ring.toml"
PARAMETER_SET = params.load(PARAMS)
PRIMITIVES = list(PARAMETER_SET.primitives)


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("rings")


@pytest.fixture(scope="module")
def drawn(primitive_layouts):
    """The GDS of a primitive."""
    return lambda name: primitive_layouts / "gds" / f"{name}.gds"


def build_guard_ring(root, folder, **changes):
    primitive = dataclasses.replace(PARAMETER_SET["guard_ring"], **changes)
    return layout.build(primitive, root / folder / "mag", root / folder / "gds")


@pytest.fixture(scope="module")
def n_ring(root):
    return build_guard_ring(root, "n_ring", ring="n")


@pytest.fixture(scope="module")
def wide_ring(root):
    return build_guard_ring(root, "wide_ring", inner_width=40.0, inner_height=40.0)


# EDITING HELPERS

def lines(gds, parameter_set=PARAMETER_SET):
    return [result.line for result in rings.check(gds, parameter_set)]


def edit(source, target, change):
    """Write a copy of a GDS after change(layout, top cell)."""
    drawing = kdb.Layout()
    drawing.read(str(source))
    change(drawing, drawing.top_cell())
    drawing.write(str(target))
    return target


def own(drawing, cell, name):
    return kdb.Region(cell.shapes(drawing.layer(*rings.LAYERS[name])))


def replace(drawing, cell, name, region):
    shapes = cell.shapes(drawing.layer(*rings.LAYERS[name]))
    shapes.clear()
    shapes.insert(region)


def delete_ring(drawing, cell):
    band = own(drawing, cell, "tap")
    for name in ("tap", "psdm", "nsdm", "licon", "li1", "mcon", "met1"):
        replace(drawing, cell, name, own(drawing, cell, name) - band)


def left_slot(drawing, cell, height):
    """Box across the ring's left side, height in um."""
    ring = own(drawing, cell, "tap").bbox()
    half = int(round(height / drawing.dbu / 2))
    return kdb.Region(kdb.Box(ring.left - 100, ring.center().y - half, ring.left + 700, ring.center().y + half))


def square_ring(drawing, cell, x, y):
    """Closed p tap, 2 um outside and 1 um inside, lower-left corner at (x, y) in dbu."""
    outer = kdb.Region(kdb.Box(x, y, x + 2000, y + 2000))
    ring = outer - kdb.Region(kdb.Box(x + 500, y + 500, x + 1500, y + 1500))
    for name in ("tap", "psdm"):
        replace(drawing, cell, name, own(drawing, cell, name) + ring)


def block(target, ring_gds, primitive_gds, x=9.0, y=7.0, top_ring=True, sub_ring=True):
    """A top cell named block that draws the wide ring and places pair_nmos at (x, y) um."""
    drawing = kdb.Layout()
    drawing.read(str(ring_gds))
    top = drawing.top_cell()
    top.name = "block"
    if not top_ring:
        delete_ring(drawing, top)
    drawing.read(str(primitive_gds))
    primitive = drawing.cell("pair_nmos")
    if not sub_ring:
        delete_ring(drawing, primitive)
    offset = kdb.Vector(int(round(x / drawing.dbu)), int(round(y / drawing.dbu)))
    top.insert(kdb.CellInstArray(primitive.cell_index(), kdb.Trans(offset)))
    drawing.write(str(target))
    return target


# PASSING RINGS

@pytest.mark.parametrize("name", PRIMITIVES)
def test_primitive_ring_passes(drawn, name):
    assert lines(drawn(name)) == [f"PASS {name}: closed {PARAMETER_SET[name].ring} ring"]


def test_n_ring_passes(n_ring):
    assert lines(n_ring, params.load(N_RING_PARAMS)) == ["PASS guard_ring: closed n ring"]


def test_block_around_primitive_passes(wide_ring, drawn, tmp_path):
    gds = block(tmp_path / "block.gds", wide_ring, drawn("pair_nmos"))
    assert lines(gds) == ["PASS pair_nmos: closed p ring", "PASS block: closed p ring"]


# KLayout lists the merged polygons by their top edge, so the inside ring comes before
# the guard ring and the one above right after it.
@pytest.mark.parametrize("corner", ["inside", "above_right"])
def test_extra_tap_ring_is_not_taken_for_the_guard_ring(drawn, corner, tmp_path):
    def add_ring(drawing, cell):
        ring = own(drawing, cell, "tap").bbox()
        x, y = (ring.center().x, ring.center().y) if corner == "inside" else (ring.right + 3000, ring.top + 3000)
        square_ring(drawing, cell, x, y)

    gds = edit(drawn("pair_nmos"), tmp_path / "extra.gds", add_ring)
    assert lines(gds) == ["PASS pair_nmos: closed p ring"]


# MISSING RINGS

@pytest.mark.parametrize("name", PRIMITIVES)
def test_deleted_ring_fails(drawn, name, tmp_path, capsys):
    gds = edit(drawn(name), tmp_path / "deleted.gds", delete_ring)
    assert rings.main([PARAMS, str(gds)]) == 1
    assert capsys.readouterr().out.splitlines() == [f"FAIL {name}: no guard ring"]


def test_deleted_sub_ring_fails(wide_ring, drawn, tmp_path):
    gds = block(tmp_path / "block.gds", wide_ring, drawn("pair_nmos"), sub_ring=False)
    assert lines(gds) == ["FAIL pair_nmos: no guard ring", "PASS block: closed p ring"]


def test_ring_only_in_sub_cell_fails(wide_ring, drawn, tmp_path):
    gds = block(tmp_path / "block.gds", wide_ring, drawn("pair_nmos"), top_ring=False)
    assert lines(gds) == ["PASS pair_nmos: closed p ring", "FAIL block: no guard ring"]


# WELL TYPE

def test_p_ring_where_n_ring_needed_fails(drawn):
    assert lines(drawn("guard_ring"), params.load(N_RING_PARAMS)) == [
        "FAIL guard_ring: no guard ring (the tap is p, an n ring is needed)"]


def test_n_ring_where_p_ring_needed_fails(n_ring):
    assert lines(n_ring) == ["FAIL guard_ring: no guard ring (the tap is n, a p ring is needed)"]


def test_n_ring_without_well_fails(n_ring, tmp_path):
    gds = edit(n_ring, tmp_path / "nowell.gds", lambda drawing, cell: replace(drawing, cell, "nwell", kdb.Region()))
    assert lines(gds, params.load(N_RING_PARAMS)) == ["FAIL guard_ring: no guard ring"]


def test_p_ring_in_well_fails(drawn, tmp_path):
    def add_well(drawing, cell):
        replace(drawing, cell, "nwell", kdb.Region(cell.bbox()).sized(1000))

    gds = edit(drawn("guard_ring"), tmp_path / "inwell.gds", add_well)
    assert lines(gds) == ["FAIL guard_ring: no guard ring"]


# GAPS AND CONTACTS

@pytest.mark.parametrize("name", ["tap", "li1", "met1"])
def test_ring_with_gap_fails(drawn, name, tmp_path):
    def cut(drawing, cell):
        replace(drawing, cell, name, own(drawing, cell, name) - left_slot(drawing, cell, 1.0))

    gds = edit(drawn("guard_ring"), tmp_path / "gap.gds", cut)
    assert lines(gds) == [f"FAIL guard_ring: guard ring has a gap in {name}"]


@pytest.mark.parametrize("decoy", ["pinhole", "outer_loop"])
def test_met1_gap_not_closed_by_decoy(drawn, decoy, tmp_path):
    def cut(drawing, cell):
        ring = own(drawing, cell, "tap").bbox()
        met1 = own(drawing, cell, "met1") - left_slot(drawing, cell, 1.0)
        if decoy == "pinhole":
            x, y = ring.center().x, ring.top - 300
            met1 -= kdb.Region(kdb.Box(x - 100, y - 100, x + 100, y + 100))
        else:
            met1 += kdb.Region(ring.enlarged(3000, 3000)) - kdb.Region(ring.enlarged(2000, 2000))
        replace(drawing, cell, "met1", met1)

    gds = edit(drawn("guard_ring"), tmp_path / "decoy.gds", cut)
    assert lines(gds) == ["FAIL guard_ring: guard ring has a gap in met1"]


@pytest.mark.parametrize("name", ["li1", "met1", "licon", "mcon"])
def test_ring_without_layer_fails(drawn, name, tmp_path):
    gds = edit(drawn("guard_ring"), tmp_path / "missing.gds",
               lambda drawing, cell: replace(drawing, cell, name, kdb.Region()))
    assert lines(gds) == [f"FAIL guard_ring: no {name} on the guard ring"]


@pytest.mark.parametrize("name", ["licon", "mcon"])
@pytest.mark.parametrize("gap, passes", [(0.58, True), (0.62, False)])
def test_cut_gap_limit(drawn, name, gap, passes, tmp_path):
    def cuts_with_gap(drawing, cell):
        replace(drawing, cell, name, own(drawing, cell, "tap") - left_slot(drawing, cell, gap))

    gds = edit(drawn("guard_ring"), tmp_path / "cuts.gds", cuts_with_gap)
    expected = "PASS guard_ring: closed p ring" if passes else \
        f"FAIL guard_ring: {name} cuts do not run all round the guard ring"
    assert lines(gds) == [expected]


# ENCLOSURE

def test_device_outside_ring_fails(drawn, tmp_path):
    def add_finger(drawing, cell):
        device = drawing.cell(next(cell.each_child_cell()))
        x = cell.bbox().right + 2000 - device.bbox().left
        cell.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(kdb.Vector(x, 0))))

    gds = edit(drawn("pair_nmos"), tmp_path / "outside.gds", add_finger)
    assert lines(gds) == ["FAIL pair_nmos: device outside the guard ring"]


@pytest.mark.parametrize("name", ["diff", "capm", "poly_resistor"])
@pytest.mark.parametrize("overlap, passes", [(0.0, True), (0.005, False)])
def test_device_at_ring_edge(drawn, name, overlap, passes, tmp_path):
    def add_device(drawing, cell):
        tap = own(drawing, cell, "tap")
        hole = (kdb.Region(tap.bbox()) - tap).bbox()
        left = hole.left - int(round(overlap / drawing.dbu))
        stray = drawing.create_cell("stray")
        stray.shapes(drawing.layer(*rings.LAYERS[name])).insert(
            kdb.Box(left, hole.center().y - 500, left + 1000, hole.center().y + 500))
        cell.insert(kdb.CellInstArray(stray.cell_index(), kdb.Trans()))

    gds = edit(drawn("guard_ring"), tmp_path / "edge.gds", add_device)
    expected = "PASS guard_ring: closed p ring" if passes else "FAIL guard_ring: device outside the guard ring"
    assert lines(gds) == [expected]


def test_sub_ring_outside_ring_fails(wide_ring, drawn, tmp_path):
    gds = block(tmp_path / "block.gds", wide_ring, drawn("pair_nmos"), x=-10.0)
    assert "ring of pair_nmos outside the guard ring" in lines(gds)[-1]


# INPUTS AND COMMAND

@pytest.fixture(params=["missing", "garbled", "no top cell", "two top cells"])
def bad_gds(request, drawn, tmp_path):
    path = tmp_path / "bad.gds"
    if request.param == "garbled":
        path.write_bytes(b"\x00\x06not a gds at all" * 8)
    if request.param == "no top cell":
        kdb.Layout().write(str(path))
    if request.param == "two top cells":
        drawing = kdb.Layout()
        drawing.read(str(drawn("guard_ring")))
        drawing.read(str(drawn("pair_nmos")))
        drawing.write(str(path))
    return path


def test_bad_gds_raises(bad_gds):
    with pytest.raises(rings.RingError):
        rings.check(bad_gds, PARAMETER_SET)


def test_bad_gds_fails_command(drawn, bad_gds, capsys):
    assert rings.main([PARAMS, str(drawn("guard_ring")), str(bad_gds)]) == 1
    output = capsys.readouterr().out.splitlines()
    assert output[0] == "PASS guard_ring: closed p ring"
    assert output[1].startswith("ERROR ")


def test_missing_params_fails_command(drawn, tmp_path):
    assert rings.main([str(tmp_path / "absent.toml"), str(drawn("guard_ring"))]) == 1


def test_command_passes_good_cells(drawn, capsys):
    assert rings.main([PARAMS, str(drawn("pair_nmos")), str(drawn("guard_ring"))]) == 0
    assert capsys.readouterr().out.splitlines() == ["PASS pair_nmos: closed p ring", "PASS guard_ring: closed p ring"]


def test_ring_option_sets_block_ring(wide_ring, drawn, tmp_path, capsys):
    gds = block(tmp_path / "block.gds", wide_ring, drawn("pair_nmos"))
    assert rings.main([PARAMS, str(gds), "--ring", "n"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == \
        "FAIL block: no guard ring (the tap is p, an n ring is needed)"


def test_command_exit_code(drawn, tmp_path):
    command = [sys.executable, "-m", "pistil.rings", PARAMS, str(drawn("guard_ring"))]
    assert subprocess.run(command, capture_output=True).returncode == 0
    assert subprocess.run(command + [str(tmp_path / "absent.gds")], capture_output=True).returncode == 1
