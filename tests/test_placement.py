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

    for pitch_x, pitch_y in PITCHES:
        spread = placement.centroid_spread(placement.pattern_positions(pattern, pitch_x, pitch_y))
        assert spread == pytest.approx(0, abs=TOLERANCE), f"spread {spread} at pitch {pitch_x} x {pitch_y}"


# GENERATED PATTERNS

@pytest.mark.parametrize("name", [name for name, primitive in PARAMETER_SET.primitives.items()
                                  if primitive.kind in ("pair", "mirror")])
def test_project_pattern(name):
    primitive = PARAMETER_SET[name]

    assert_common_centroid(placement.rows_for(primitive), primitive.counts, primitive.dummies)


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
