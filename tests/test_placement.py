import itertools
from collections import Counter
from pathlib import Path

import pytest

from pistil import params, placement

PARAMETER_SET = params.load(Path(__file__).resolve().parent.parent / "params" / "primitives.toml")
TOLERANCE = 1e-9

# Device pitches in um, roughly as drawn
PITCHES = [(1.0, 1.0), (5.79, 7.27)]


def assert_common_centroid(pattern, counts, dummies):
    widths = {len(row) for row in pattern}
    assert len(widths) == 1, "rows differ in length"
    for row in pattern:
        assert row[:dummies] == [placement.DUMMY] * dummies, f"row {row} does not start with dummies"
        assert row[-dummies:] == [placement.DUMMY] * dummies, f"row {row} does not end with dummies"
        assert placement.DUMMY not in row[dummies:-dummies], f"row {row} has a dummy inside"

    labels = Counter(label for row in pattern for label in row if label != placement.DUMMY)
    assert labels == counts
    if len(counts) < 2:
        return

    for pitch_x, pitch_y in PITCHES:
        spread = placement.centroid_spread(placement.pattern_positions(pattern, pitch_x, pitch_y))
        assert spread == pytest.approx(0, abs=TOLERANCE), f"spread {spread} at pitch {pitch_x} x {pitch_y}"


def assert_framed_centroid(pattern, counts, dummies):
    """A core of units inside a frame of dummy units, every group on one centroid."""
    frame = [placement.DUMMY] * len(pattern[0])
    assert pattern[:dummies] == [frame] * dummies and pattern[-dummies:] == [frame] * dummies
    assert_common_centroid(pattern[dummies:-dummies], counts, dummies)


# GENERATED PATTERNS

@pytest.mark.parametrize("name", [name for name, primitive in PARAMETER_SET.primitives.items()
                                  if primitive.kind in ("pair", "mirror", "cascode", "array", "res_string")])
def test_project_pattern(name):
    primitive = PARAMETER_SET[name]

    assert_common_centroid(placement.rows_for(primitive), primitive.counts, primitive.dummies)


def test_project_capacitor_pattern():
    primitive = PARAMETER_SET["cap_array"]

    assert_framed_centroid(placement.rows_for(primitive), primitive.counts, primitive.dummies)


@pytest.mark.parametrize("fingers, rows, dummies", [
    (2, 1, 1), (4, 1, 1), (4, 2, 1), (6, 2, 1), (8, 2, 2), (6, 3, 1), (8, 4, 1), (12, 3, 2),
])
def test_pair_pattern(fingers, rows, dummies):
    pattern = placement.pair_rows(fingers, rows, dummies)

    assert_common_centroid(pattern, {"A": fingers, "B": fingers}, dummies)


@pytest.mark.parametrize("ref_fingers, out_fingers, rows, dummies", [
    (1, 2, 1, 1), (1, 8, 1, 1), (2, 7, 1, 1), (3, 6, 1, 1), (2, 18, 2, 1), (4, 16, 2, 2),
    (2, 25, 3, 1), (9, 18, 3, 1), (4, 12, 4, 1),
])
def test_mirror_pattern(ref_fingers, out_fingers, rows, dummies):
    pattern = placement.mirror_rows(ref_fingers, out_fingers, rows, dummies)

    assert_common_centroid(pattern, {"R": ref_fingers, "O": out_fingers}, dummies)


@pytest.mark.parametrize("ref_fingers, out_fingers, out2_fingers, rows", [
    (1, 2, 2, 1), (2, 4, 4, 2), (1, 4, 4, 1), (3, 6, 6, 3), (2, 8, 2, 2),
])
def test_two_output_mirror_pattern(ref_fingers, out_fingers, out2_fingers, rows):
    pattern = placement.mirror_rows(ref_fingers, out_fingers, rows, 1, out2_fingers)

    assert_common_centroid(pattern, {"R": ref_fingers, "O": out_fingers, "Q": out2_fingers}, 1)


def test_two_output_mirror_puts_reference_at_centre():
    assert ["".join(row) for row in placement.mirror_rows(1, 2, 1, 1, 2)] == ["DQOROQD"]


@pytest.mark.parametrize("fingers, rows, dummies", [(2, 1, 1), (4, 2, 1), (6, 2, 2)])
def test_cascode_pattern(fingers, rows, dummies):
    pattern = placement.cascode_rows(fingers, rows, dummies)

    assert_common_centroid(pattern, {"G": fingers, "C": fingers}, dummies)


@pytest.mark.parametrize("units, rows, dummies", [
    ((2, 2), 2, 1), ((1, 4, 4), 3, 1), ((4, 4), 2, 2), ((2, 4, 2), 2, 1), ((1, 8), 3, 1),
])
def test_capacitor_pattern(units, rows, dummies):
    pattern = placement.capacitor_rows(units, rows, dummies)

    assert_framed_centroid(pattern, {placement.group_letter(i): n for i, n in enumerate(units)}, dummies)


@pytest.mark.parametrize("name", [name for name, primitive in PARAMETER_SET.primitives.items()
                                  if primitive.kind == "cap_array" and primitive.dummies == 0])
def test_project_capacitor_without_dummies(name):
    primitive = PARAMETER_SET[name]
    pattern = placement.rows_for(primitive)

    assert len(pattern) == primitive.rows
    assert Counter(label for row in pattern for label in row) == primitive.counts


@pytest.mark.parametrize("units, rows", [((16,), 4), ((2,), 1), ((3,), 1), ((2, 2), 2)])
def test_capacitor_pattern_without_dummies(units, rows):
    pattern = placement.capacitor_rows(units, rows, 0)

    assert len(pattern) == rows and {len(row) for row in pattern} == {sum(units) // rows}
    assert Counter(label for row in pattern for label in row) == {
        placement.group_letter(i): n for i, n in enumerate(units)}
    if len(units) > 1:
        spread = placement.centroid_spread(placement.pattern_positions(pattern))
        assert spread == pytest.approx(0, abs=TOLERANCE)


def test_capacitor_pair_is_cross_coupled():
    assert ["".join(row) for row in placement.capacitor_rows((2, 2), 2, 1)] == ["DDDD", "DABD", "DBAD", "DDDD"]


@pytest.mark.parametrize("segments, strings, dummies", [(8, 2, 1), (1, 1, 1), (5, 1, 2), (4, 2, 2), (2, 3, 1)])
def test_string_pattern(segments, strings, dummies):
    pattern = placement.string_rows(segments, strings, dummies)

    assert len(pattern) == 1
    assert_common_centroid(pattern, {placement.group_letter(i): segments for i in range(strings)}, dummies)


@pytest.mark.parametrize("fingers, rows, dummies", [(9, 1, 1), (1, 1, 1), (8, 2, 1), (9, 3, 2)])
def test_array_pattern(fingers, rows, dummies):
    pattern = placement.array_rows(fingers, rows, dummies)

    assert len(pattern) == rows
    assert_common_centroid(pattern, {"A": fingers}, dummies)


def test_array_rows_are_point_symmetric():
    pattern = placement.array_rows(9, 3, 1)

    assert ["".join(row) for row in pattern] == ["DAAAD"] * 3
    assert pattern == [row[::-1] for row in pattern[::-1]]


def test_string_pair_is_interleaved():
    assert "".join(placement.string_rows(4, 2, 1)[0]) == "DABBAABBAD"


@pytest.mark.parametrize("counts, rows, columns", [
    ({"A": 1, "B": 2, "C": 1}, 2, 2), ({"A": 1, "B": 1}, 1, 2), ({"A": 2, "B": 2}, 1, 5),
])
def test_point_symmetric_refuses_what_has_no_centroid(counts, rows, columns):
    with pytest.raises(ValueError, match="cannot be placed point-symmetric"):
        placement.point_symmetric(counts, rows, columns)


def test_pair_rows_alternate():
    pattern = placement.pair_rows(4, 2, 1)

    assert ["".join(row) for row in pattern] == ["DABBAD", "DBAABD"]


@pytest.mark.parametrize("fingers, rows", [(3, 1), (9, 3), (5, 5)])
def test_pair_without_centroid_is_refused(fingers, rows):
    with pytest.raises(ValueError, match="cannot share a centroid"):
        placement.pair_rows(fingers, rows, 1)


@pytest.mark.parametrize("ref_fingers, out_fingers, rows", [(1, 17, 2), (3, 17, 2), (1, 3, 1)])
def test_mirror_without_centroid_is_refused(ref_fingers, out_fingers, rows):
    with pytest.raises(ValueError, match="cannot be placed point-symmetric"):
        placement.mirror_rows(ref_fingers, out_fingers, rows, 1)


# CENTROID SPREAD

def test_uneven_pattern_has_spread():
    pattern = [["D", "A", "A", "B", "B", "D"], ["D", "A", "A", "B", "B", "D"]]

    assert placement.centroid_spread(placement.pattern_positions(pattern)) == pytest.approx(2.0)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_spread_is_greatest_distance(order):
    points = [(0.0, 0.0), (1.0, 0.0), (3.0, 0.0)]
    corners = [(0.0, 0.0), (3.0, 0.0), (0.0, 4.0)]

    line = {"ABC"[index]: [points[position]] for index, position in enumerate(order)}
    triangle = {"ABC"[index]: [corners[position]] for index, position in enumerate(order)}

    assert placement.centroid_spread(line) == pytest.approx(3.0)
    assert placement.centroid_spread(triangle) == pytest.approx(5.0)


def test_spread_uses_centroids():
    positions = {"A": [(0.0, 0.0), (4.0, 0.0)], "B": [(1.0, 0.0), (3.0, 0.0)], "C": [(2.0, 1.0), (2.0, -1.0)]}

    assert placement.centroid_spread(positions) == pytest.approx(0.0, abs=TOLERANCE)


@pytest.mark.parametrize("positions", [
    {"A": [(0.0, 0.0)], "B": []},
    {"A": [(0.0, 0.0), (1.0, 0.0)]},
    {},
], ids=["empty device", "single device", "no devices"])
def test_spread_needs_two_devices_with_fingers(positions):
    with pytest.raises(ValueError):
        placement.centroid_spread(positions)
