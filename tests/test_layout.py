import dataclasses
import re
import shutil
import subprocess

import pytest

from pistil import layout, params, placement

PARAMS = "params/primitives.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("layout")
    parameter_set = params.load(PARAMS)
    for name in parameter_set.primitives:
        layout.build(parameter_set[name], root / "mag", root / "gds")
    return root, parameter_set


def instance_rows(mag_path):
    """Finger origins by pattern letter, from the identify names M<row>_<column>_<letter>."""
    text = mag_path.read_text()
    found = re.findall(r"use \S+\s+M(\d+)_(\d+)_(\w)\s*\n(?:timestamp \d+\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)", text)
    return [(int(row), int(column), letter, int(x), int(y)) for row, column, letter, x, y in found]


# PLACEMENT AS DRAWN

@pytest.mark.parametrize("name", ["pair_nmos", "mirror_nmos"])
def test_drawn_fingers_share_centroid(built, name):
    root, parameter_set = built
    fingers = instance_rows(root / "mag" / f"{name}.mag")
    pattern = placement.rows_for(parameter_set[name])
    assert len(fingers) == sum(len(row) for row in pattern)
    for row, column, letter, _, _ in fingers:
        assert pattern[row][column] == letter
    positions = {}
    for _, _, letter, x, y in fingers:
        if letter != placement.DUMMY:
            positions.setdefault(letter, []).append((x * layout.UNIT, y * layout.UNIT))
    assert placement.centroid_spread(positions) < 0.010


@pytest.mark.parametrize("name", ["pair_nmos", "mirror_nmos"])
def test_drawn_rows_end_in_dummies(built, name):
    root, _ = built
    fingers = instance_rows(root / "mag" / f"{name}.mag")
    for row in {f[0] for f in fingers}:
        columns = sorted((f[1], f[2]) for f in fingers if f[0] == row)
        assert columns[0][1] == placement.DUMMY and columns[-1][1] == placement.DUMMY


# GUARD RING

def test_bare_ring_extracts_to_one_net(built, tmp_path):
    """Stands in for LVS of guard_ring, which signoff refuses for a cell with no device."""
    root, _ = built
    work = tmp_path / "extract"
    shutil.copytree(root / "mag", work)
    script = work / "extract.tcl"
    script.write_text("load guard_ring\nselect top cell\nextract all\next2spice lvs\n"
                      "ext2spice -o guard_ring.spice\nquit -noprompt\n")
    result = subprocess.run(layout.magic_command() + [str(script)], cwd=work, capture_output=True, text=True,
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
