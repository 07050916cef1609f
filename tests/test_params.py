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

    assert list(parameters.primitives) == ["pair_nmos", "pair_pmos", "mirror_nmos", "guard_ring"]
    pair = parameters["pair_nmos"]
    assert (pair.kind, pair.device, pair.w, pair.l, pair.fingers, pair.rows, pair.dummies, pair.ring) == (
        "pair", "nfet_g5v0d10v5", 5.0, 1.0, 4, 2, 1, "p")
    assert pair.ports == ("d1", "d2", "g1", "g2", "s", "b")
    assert pair.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert pair.counts == {"A": 4, "B": 4}
    assert parameters["pair_pmos"].ring == "n"
    assert parameters["mirror_nmos"].counts == {"R": 2, "O": 18}
    assert parameters["guard_ring"].ports == ("ring",)
    assert parameters.sizes() == [("nfet_g5v0d10v5", 4.0, 2.0), ("nfet_g5v0d10v5", 5.0, 1.0),
                                  ("pfet_g5v0d10v5", 5.0, 2.0)]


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
])
def test_bad_file_is_refused(case, message):
    with pytest.raises(params.ParameterError, match=re.escape(message)):
        params.load(CASES / case)
