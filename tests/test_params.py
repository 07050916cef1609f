import re
from pathlib import Path

import pytest

from pistil import params

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "params"


def test_project_parameters_load():
    parameters = params.load(ROOT / "params" / "primitives.toml")

    assert parameters.kit == "sky130A"
    assert {"pair_nmos", "mirror_nmos", "guard_ring"} <= set(parameters.primitives)


def test_good_file_loads():
    parameters = params.load(CASES / "good.toml")

    assert list(parameters.primitives) == ["pair_nmos", "pair_pmos", "mirror_nmos", "guard_ring", "mirror_pmos",
                                           "cascode_nmos", "cap_array", "res_string"]
    pair = parameters["pair_nmos"]
    assert (pair.kind, pair.device, pair.w, pair.l, pair.fingers, pair.rows, pair.dummies, pair.ring) == (
        "pair", "nfet_g5v0d10v5", 5.0, 1.0, 4, 2, 1, "p")
    assert pair.ports == ("d1", "d2", "g1", "g2", "s", "b")
    assert pair.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert pair.counts == {"A": 4, "B": 4}
    assert parameters["pair_pmos"].ring == "n"
    assert parameters["mirror_nmos"].counts == {"R": 2, "O": 18}
    assert parameters["guard_ring"].ports == ("ring",)
    assert parameters.sizes() == [("nfet_g5v0d10v5", 4.0, 1.0), ("nfet_g5v0d10v5", 4.0, 2.0),
                                  ("nfet_g5v0d10v5", 5.0, 1.0), ("pfet_g5v0d10v5", 5.0, 2.0)]


def test_new_kinds_load():
    parameters = params.load(CASES / "good.toml")

    mirror = parameters["mirror_pmos"]
    assert mirror.ports == ("ref", "out", "out2", "s", "b")
    assert mirror.counts == {"R": 1, "O": 2, "Q": 2}
    cascode = parameters["cascode_nmos"]
    assert cascode.ports == ("d", "g_cas", "g", "s", "b")
    assert (cascode.l, cascode.l_cascode, cascode.counts) == (2.0, 1.0, {"G": 4, "C": 4})
    capacitors = parameters["cap_array"]
    assert capacitors.ports == ("top1", "top2", "top3", "bottom", "b")
    assert (capacitors.units, capacitors.counts) == ((1, 4, 4), {"A": 1, "B": 4, "C": 4})
    strings = parameters["res_string"]
    assert strings.ports == ("r1p", "r1n", "r2p", "r2n", "b")
    assert strings.counts == {"A": 4, "B": 4}


def test_mirror_without_second_output_keeps_its_ports():
    assert params.load(CASES / "good.toml")["mirror_nmos"].ports == ("ref", "out", "s", "b")


def test_size_at_device_minimum_loads():
    pair = params.load(CASES / "at_minimum.toml")["pair_nmos"]

    assert (pair.w, pair.l) == (0.42, 0.5)


@pytest.mark.parametrize("case, message", [
    ("no_such_file.toml", "no_such_file.toml: no such parameter file"),
    ("garbled.toml", "garbled.toml: not readable as TOML"),
    ("missing_field.toml", "pair_nmos: missing field 'l'"),
    ("wrong_type.toml", "pair_nmos.w: expected a number, got '5'"),
    ("negative_size.toml", "pair_nmos.w: size must be positive"),
    ("zero_size.toml", "pair_nmos.l: size must be positive"),
    ("below_minimum_w.toml", "pair_nmos.w: 0.41 um is below the device minimum"),
    ("below_minimum_l.toml", "pair_nmos.l: 0.49 um is below the device minimum"),
    ("nokit.toml", "kit 'nokit' is not supported"),
    ("unknown_device.toml", "pair_nmos.device: unknown device 'nfet_01v8'"),
    ("unknown_field.toml", "pair_nmos: unknown field(s) width"),
    ("uneven_pair.toml", "pair_nmos: 3 fingers do not split evenly over 2 rows"),
    ("uneven_mirror.toml", "mirror_nmos: 19 units do not split evenly over 2 rows"),
    ("wrong_ring.toml", "pair_nmos.ring"),
    ("no_dummies.toml", "pair_nmos.dummies"),
    ("unplaceable_pair.toml", "pair_nmos: fingers cannot be placed"),
    ("unplaceable_mirror.toml", "mirror_nmos: fingers cannot be placed"),
    ("wrong_device_kind.toml", "pair_nmos.device: a pair cannot be drawn from cap_mim_m3_1"),
    ("cap_above_maximum.toml", "cap_array.w: 30.01 um is above the device maximum of 30.0 um"),
    ("cap_no_units.toml", "cap_array.units: expected a list of unit counts"),
    ("cap_empty_capacitor.toml", "cap_array.units: every capacitor needs 1 unit or more"),
    ("cap_unplaceable.toml", "cap_array: fingers cannot be placed"),
    ("cap_uneven.toml", "cap_array: 5 units do not split evenly over 2 rows"),
    ("cascode_short.toml", "cascode_nmos.l_cascode: 0.49 um is below the device minimum of 0.5 um"),
    ("too_many_strings.toml", "res_string.strings: expected 1 to 8 strings, got 9"),
    ("negative_out2.toml", "mirror_pmos.out2_fingers: must be 0 or more, got -1"),
])
def test_bad_file_is_refused(case, message):
    with pytest.raises(params.ParameterError, match=re.escape(message)):
        params.load(CASES / case)


# ARRAY KIND AND DUMMIES
def write_set(folder, table):
    """A parameter file of one primitive, from a table of TOML lines."""
    path = folder / "set.toml"
    path.write_text('kit = "sky130A"\n\n' + table)
    return path


ARRAY = """\
[tail]
kind = "array"
device = "nfet_g5v0d10v5"
w = 4.0
l = 4.0
fingers = {fingers}
rows = {rows}
dummies = {dummies}
ring = "{ring}"
"""

CAPACITOR = """\
[filter]
kind = "cap_array"
device = "cap_mim_m3_1"
w = 25.0
l = 25.0
units = {units}
rows = {rows}
dummies = {dummies}
ring = "p"
"""

STRING = """\
[bias]
kind = "res_string"
device = "res_xhigh_po_0p35"
l = 40.0
segments = 1
strings = 1
dummies = {dummies}
ring = "p"
"""


def array(fingers=9, rows=1, dummies=1, ring="p"):
    return ARRAY.format(fingers=fingers, rows=rows, dummies=dummies, ring=ring)


def test_array_loads(tmp_path):
    tail = params.load(write_set(tmp_path, array()))["tail"]

    assert (tail.kind, tail.device, tail.w, tail.l, tail.fingers, tail.rows, tail.dummies) == (
        "array", "nfet_g5v0d10v5", 4.0, 4.0, 9, 1, 1)
    assert tail.ports == ("d", "g", "s", "b")
    assert tail.counts == {"A": 9}


def test_array_sizes_join_the_sweep(tmp_path):
    table = array().replace("l = 4.0", "l = 3.0")

    assert params.load(write_set(tmp_path, table)).sizes() == [("nfet_g5v0d10v5", 4.0, 3.0)]


@pytest.mark.parametrize("fingers, rows", [(1, 1), (9, 3), (8, 2), (8, 8)])
def test_array_fingers_split_evenly(tmp_path, fingers, rows):
    assert params.load(write_set(tmp_path, array(fingers=fingers, rows=rows)))["tail"].rows == rows


@pytest.mark.parametrize("table, message", [
    (array(fingers=9, rows=2), "tail: 9 fingers do not split evenly over 2 rows"),
    (array(fingers=7, rows=8), "tail: 7 fingers do not split evenly over 8 rows"),
    (array(fingers=0), "tail.fingers: must be 1 or more, got 0"),
    (array(rows=0), "tail.rows: must be 1 or more, got 0"),
    (array(dummies=0), "tail.dummies: every row needs a dummy at each end, got 0"),
    (array(dummies=-1), "tail.dummies: must be 0 or more, got -1"),
    (array(ring="n"), "tail.ring: a nfet_g5v0d10v5 sits in a 'p' ring, got 'n'"),
    (array().replace("nfet_g5v0d10v5", "cap_mim_m3_1"), "tail.device: a array cannot be drawn from cap_mim_m3_1"),
    (array().replace("fingers = 9\n", ""), "tail: missing field 'fingers'"),
    (array() + "ref_fingers = 2\n", "tail: unknown field(s) ref_fingers"),
    (array().replace("fingers = 9", "fingers = 4.5"), "tail.fingers: expected a whole number, got 4.5"),
])
def test_bad_array_is_refused(tmp_path, table, message):
    with pytest.raises(params.ParameterError, match=re.escape(message)):
        params.load(write_set(tmp_path, table))


@pytest.mark.parametrize("units, rows, dummies", [("[16]", 4, 0), ("[2]", 1, 0), ("[2]", 1, 1), ("[2, 2]", 2, 0)])
def test_capacitor_array_may_go_without_dummies(tmp_path, units, rows, dummies):
    table = CAPACITOR.format(units=units, rows=rows, dummies=dummies)

    assert params.load(write_set(tmp_path, table))["filter"].dummies == dummies


def test_capacitor_array_refuses_negative_dummies(tmp_path):
    table = CAPACITOR.format(units="[2]", rows=1, dummies=-1)

    with pytest.raises(params.ParameterError, match=re.escape("filter.dummies: must be 0 or more, got -1")):
        params.load(write_set(tmp_path, table))


@pytest.mark.parametrize("dummies, message", [
    (0, "bias.dummies: every row needs a dummy at each end, got 0"),
    (-1, "bias.dummies: must be 0 or more, got -1"),
])
def test_string_keeps_its_dummies(tmp_path, dummies, message):
    with pytest.raises(params.ParameterError, match=re.escape(message)):
        params.load(write_set(tmp_path, STRING.format(dummies=dummies)))


def test_string_with_one_dummy_loads(tmp_path):
    assert params.load(write_set(tmp_path, STRING.format(dummies=1)))["bias"].ports == ("r1p", "r1n", "b")


def test_core_primitives_load():
    parameters = params.load(ROOT / "params" / "primitives.toml")

    assert (parameters["a1_pair"].kind, parameters["a1_pair"].counts) == ("pair", {"A": 2, "B": 2})
    assert (parameters["a1_tail"].kind, parameters["a1_tail"].counts) == ("array", {"A": 9})
    assert parameters["bias_resistor"].ports == ("r1p", "r1n", "b")
    assert (parameters["filter_cap"].counts, parameters["filter_cap"].dummies) == ({"A": 16}, 0)
    assert (parameters["bias_cap"].counts, parameters["bias_cap"].dummies) == ({"A": 2}, 0)
    assert parameters["filter_cap"].ports == parameters["bias_cap"].ports == ("top1", "bottom", "b")


@pytest.mark.parametrize("table, message", [
    (array().replace("w = 4.0", "w = 1" + "0" * 400), "tail.w: expected a finite number, got an integer of 401 digits"),
    (array().replace("fingers = 9", "fingers = 9" + "0" * 400),
     "tail.fingers: expected a finite number, got an integer of 401 digits"),
])
def test_huge_integer_is_refused_in_one_line(tmp_path, table, message):
    with pytest.raises(params.ParameterError, match=re.escape(message)):
        params.load(write_set(tmp_path, table))


# PORTS ON THE RIGHT

PAIR = """
[pair]
kind = "pair"
device = "nfet_g5v0d10v5"
w = 5.0
l = 1.0
fingers = 2
rows = 1
dummies = 1
ring = "p"
"""


def test_sided_ports_load(tmp_path):
    pair = params.load(write_set(tmp_path, PAIR + 'right = ["d2", "g1"]\nboth = ["s"]\n'))["pair"]
    assert (pair.right, pair.both) == (("d2", "g1"), ("s",))


@pytest.mark.parametrize("table, message", [
    (PAIR + 'right = ["d3"]\n', "pair.right: ['d3'] must name distinct ports"),
    (PAIR + 'right = ["b"]\n', "pair.right: ['b'] must name distinct ports"),
    (PAIR + 'right = ["d2", "d2"]\n', "pair.right: ['d2', 'd2'] must name distinct ports"),
    (PAIR + 'right = "d2"\n', "pair.right: expected a list of port names"),
    (PAIR + 'right = ["d2"]\nboth = ["d2"]\n', "pair.both: ['d2'] must name distinct ports"),
    (PAIR + 'both = [1]\n', "pair.both: expected a list of port names"),
    (array() + 'right = ["d"]\n', "tail: unknown field(s) right"),
])
def test_bad_sided_ports_are_refused(tmp_path, table, message):
    with pytest.raises(params.ParameterError, match=re.escape(message)):
        params.load(write_set(tmp_path, table))
