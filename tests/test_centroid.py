import re
import shutil
from pathlib import Path

import pytest

from pistil import centroid, drawing, params, placement

PARAMS = "params/primitives.toml"
CASES = Path(__file__).parent / "cases" / "centroid"
PARAMETER_SET = params.load(PARAMS)


def device_row(labels, shifts=None, kind="MOS", y=0.0):
    """One row at 1 um pitch, letter X on gate gX or plate topX, D a dummy; shifts move a column in x."""
    shifts = shifts or {}
    devices = []
    for column, letter in enumerate(labels):
        if letter == "D":
            nets = ("b", "b", "b") if kind == "MOS" else ("b", "b")
        else:
            nets = (f"g{letter}", "s", f"d{letter}") if kind == "MOS" else (f"top{letter}", "bottom")
        devices.append(centroid.Device(kind, "model", column + shifts.get(column, 0.0), y, nets))
    return devices


# HAND-WRITTEN EXTRACTIONS

@pytest.mark.parametrize("case, groups", [("pair_abba", 2), ("cascode_lengths", 2), ("res_strings", 2),
                                          ("cap_ring", 2)])
def test_matched_case_passes(case, groups):
    verdict = centroid.check_ext(CASES / f"{case}.ext", expected_groups=groups)
    assert verdict.problems == []
    assert verdict.groups == groups and verdict.spread < 0.001


@pytest.mark.parametrize("case, problem", [
    ("pair_aabb", r"centroids of MOS g=g1 sd=d1/s and MOS g=g2 sd=d2/s are 5160.0 nm apart"),
    ("pair_no_dummy", r"row 0 at y 7.030 um: first device is live \(MOS g=g1"),
])
def test_unmatched_case_fails(case, problem):
    verdict = centroid.check_ext(CASES / f"{case}.ext")
    assert len(verdict.problems) == 1 and re.search(problem, verdict.problems[0])


def test_group_count_must_match_parameter_set():
    verdict = centroid.check_ext(CASES / "pair_abba.ext", expected_groups=3)
    assert verdict.problems == ["2 matched groups, the parameter set names 3"]


@pytest.mark.parametrize("case, error", [
    ("absent", "no such extraction file"),
    ("garbled_truncated", "line 24: unexpected device terminals"),
    ("garbled_class", "line 24: unexpected device line"),
    ("garbled_no_scale", "no scale line"),
    ("garbled_stray", "line 21: unexpected line"),
])
def test_missing_or_garbled_extraction_fails(case, error):
    with pytest.raises(centroid.CentroidError, match=error):
        centroid.check_ext(CASES / f"{case}.ext")


# JUDGING

@pytest.mark.parametrize("shift, passes", [(0.018, True), (0.020, True), (0.022, False)])
def test_spread_limit(shift, passes):
    verdict = centroid.judge(device_row("DABBAD", {3: shift}), {"b", "s"})
    assert verdict.spread == pytest.approx(shift / 2 * 1000)
    assert (verdict.problems == []) is passes


@pytest.mark.parametrize("capacitor_shift", [0.024, 0.036])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_spread_independent_of_order(order, capacitor_shift):
    # MOS centroids 6, 9 and 15 nm apart, capacitors 12 or 18 nm apart
    mos = device_row("DABCD", {2: -0.994, 3: -1.985})
    devices = mos + device_row("DEFFED", {3: capacitor_shift}, "capacitor", y=5.0)
    if order == "reversed":
        devices.reverse()
    verdict = centroid.judge(devices, {"b", "s", "bottom"})
    assert verdict.spread == pytest.approx(max(15, capacitor_shift / 2 * 1000))
    assert verdict.problems[0] == "centroids of MOS g=gA sd=dA/s and MOS g=gC sd=dC/s are 15.0 nm apart, over 10 nm"
    assert re.match(r"centroids of capacitor topE/bottom and capacitor topF/bottom are (12|18)\.0 nm",
                    verdict.problems[1])


@pytest.mark.parametrize("y, lengths", [(0.001, [4]), (0.0011, [3, 1])])
def test_rows_split_past_one_nm(y, lengths):
    devices = device_row("DAD") + [centroid.Device("MOS", "model", 1.5, y, ("gA", "s", "dA"))]
    assert [len(row) for row in centroid.rows(devices)] == lengths
    problems = centroid.judge(devices, {"s"}).problems
    assert problems == ([] if len(lengths) == 1 else [
        "row 1 at y 0.001 um: first device is live (MOS g=gA sd=dA/s at x 1.500 um), not a tied-off dummy",
        "row 1 at y 0.001 um: last device is live (MOS g=gA sd=dA/s at x 1.500 um), not a tied-off dummy"])


@pytest.mark.parametrize("end_dummies, problems", [
    (False, []),
    (True, ["row 0 at y 0.000 um: first device is live (capacitor topA/bottom at x 0.000 um), not a tied-off dummy",
            "row 0 at y 0.000 um: last device is live (capacitor topA/bottom at x 1.000 um), not a tied-off dummy"]),
])
def test_single_group_without_dummies(end_dummies, problems):
    verdict = centroid.judge(device_row("AA", kind="capacitor"), {"bottom"}, 1, end_dummies=end_dummies)
    assert verdict.problems == problems


@pytest.mark.parametrize("labels", ["ABBA", "DABBAD"])
def test_two_groups_need_dummies(labels):
    verdict = centroid.judge(device_row(labels, kind="capacitor"), {"bottom"}, 2, end_dummies=False)
    assert verdict.problems == ["2 matched groups drawn without dummies, which only a single group may be"]


# DRAWN LAYOUTS

@pytest.fixture(scope="module")
def magdir(primitive_layouts):
    return primitive_layouts / "mag"


def built(magdir, name):
    assert (magdir / f"{name}.mag").is_file(), f"{name} was not built"
    return magdir


def drawn_centres(magdir, name):
    """(dummy, x, y) of every finger: instance origin plus the gate's centre in its device cell."""
    text = (magdir / f"{name}.mag").read_text()
    found = re.findall(r"use (\S+)\s+M\d+_\d+_(\w)\s*\n(?:timestamp \d+\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)", text)
    centres = []
    for cell, letter, x, y in found:
        layers = drawing.read_mag(magdir / f"{cell}.mag")
        gate = [rect for key in ("mvnmos", "mvpmos") for rect in layers.get(key, [])]
        gate_x = (min(r.x1 for r in gate) + max(r.x2 for r in gate)) / 2
        gate_y = (min(r.y1 for r in gate) + max(r.y2 for r in gate)) / 2
        centres.append((letter == "D", round((int(x) + gate_x) * drawing.UNIT, 6),
                        round((int(y) + gate_y) * drawing.UNIT, 6)))
    return sorted(centres)


@pytest.mark.parametrize("name", ["pair_nmos", "mirror_nmos"])
def test_extracted_centres_match_drawn_instances(magdir, tmp_path, name):
    extraction = centroid.read_ext(centroid.extract(name, built(magdir, name), tmp_path))
    extracted = sorted((device.dummy, round(device.x, 6), round(device.y, 6)) for device in extraction.devices)
    assert len(extracted) == sum(len(row) for row in placement.rows_for(PARAMETER_SET[name]))
    assert extracted == drawn_centres(magdir, name)


@pytest.mark.parametrize("name", [name for name, primitive in PARAMETER_SET.primitives.items()
                                  if primitive.kind != "guard_ring"])
def test_every_primitive_passes(magdir, name):
    primitive = PARAMETER_SET[name]
    verdict = centroid.check_cell(name, built(magdir, name), len(primitive.counts), primitive.dummies > 0)
    line = centroid.summary(name, verdict)
    assert line.startswith(f"PASS {name}: "), line


def test_unreadable_device_cell_fails(magdir, tmp_path):
    lone = tmp_path / "lone"
    lone.mkdir()
    shutil.copy(built(magdir, "pair_nmos") / "pair_nmos.mag", lone)
    with pytest.raises(centroid.CentroidError, match="couldn't be read"):
        centroid.extract("pair_nmos", lone, tmp_path)


def test_removed_dummy_fails(magdir, tmp_path):
    copy = tmp_path / "mag"
    shutil.copytree(built(magdir, "pair_nmos"), copy)
    drawn = copy / "pair_nmos.mag"
    text = drawn.read_text()
    trimmed = re.sub(r"use \S+\s+M0_0_D\n(?:timestamp \d+\n)?transform[^\n]*\nbox[^\n]*\n", "", text)
    assert trimmed != text
    drawn.write_text(trimmed)
    problems = centroid.check_cell("pair_nmos", copy, 2).problems
    assert len(problems) == 1
    assert re.match(r"row 0 at y [\d.]+ um: first device is live \(MOS g=g1 sd=d1/s", problems[0])


def test_command_exit_codes(magdir, tmp_path, capsys):
    built(magdir, "pair_nmos")
    assert centroid.main([PARAMS, str(magdir), "pair_nmos", "bias_cap", "guard_ring"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "PASS pair_nmos: 2 groups, spread 0.0 nm, 2 rows end in dummies",
        "PASS bias_cap: 1 group, no two groups of one kind, 1 row without dummies",
        "SKIP guard_ring: a guard ring has no devices to match"]
    assert centroid.main([PARAMS, str(tmp_path), "pair_nmos"]) == 1
    assert "FAIL pair_nmos:" in capsys.readouterr().out
    assert centroid.main([PARAMS, str(magdir), "no_such_cell"]) == 1
