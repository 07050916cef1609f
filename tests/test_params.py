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
