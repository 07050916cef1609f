from pathlib import Path

import pytest

from pistil import params, schematic

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "primitives"
PARAMETER_SET = params.load(ROOT / "params" / "primitives.toml")
SUPPLY = 3.3


def bench_deck(bench, cells, kit_library, changes=()):
    """The bench as signoff runs it at tt on the schematic, with text changes for a known-answer case."""
    lines = (BENCHES / f"{bench}.sp").read_text().replace("{vdd}", str(SUPPLY)).splitlines()
    includes = [f".lib {kit_library} tt"] + [f".include {cell}" for cell in cells]
    text = "\n".join(lines[:1] + includes + lines[1:]) + "\n"
    for old, new in changes:
        assert old in text, f"{old!r} is not in the {bench} bench"
        text = text.replace(old, new)
    return text


def rendered(tmp_path, primitive):
    path = tmp_path / f"{primitive.name}.spice"
    path.write_text(schematic.render(primitive))
    return path


# LOAD MIRROR

# Both outputs held at the reference's own voltage
HELD = [("Vout out 0 dc 1.5", "Eout outx 0 ref 0 1\nVout out outx dc 0"),
        ("Vout2 out2 0 dc 1.5", "Eout2 out2x 0 ref 0 1\nVout2 out2 out2x dc 0")]

def test_mirror_pmos_ratio_is_two_with_outputs_at_the_reference(ngspice, kit_library, tmp_path):
    cell = rendered(tmp_path, PARAMETER_SET["mirror_pmos"])

    values = ngspice(bench_deck("mirror_pmos", [cell], kit_library, HELD), ["ratio", "ratio2"])

    assert values["ratio"] == pytest.approx(2.0, abs=1e-3)
    assert values["ratio2"] == pytest.approx(2.0, abs=1e-3)


def test_mirror_pmos_ratio_follows_the_output_units(ngspice, kit_library, tmp_path):
    # A third unit on out alone gives 3 there and keeps 2 on out2.
    cell = rendered(tmp_path, PARAMETER_SET["mirror_pmos"])
    cell.write_text(cell.read_text().replace(".ends", "XO3 out ref s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1\n.ends"))

    values = ngspice(bench_deck("mirror_pmos", [cell], kit_library, HELD), ["ratio", "ratio2"])

    assert values["ratio"] == pytest.approx(3.0, abs=1e-3)
    assert values["ratio2"] == pytest.approx(2.0, abs=1e-3)


# LOAD PAIR

def test_pair_pmos_reads_no_mismatch_without_mismatch(ngspice, kit_library, tmp_path):
    cell = rendered(tmp_path, PARAMETER_SET["pair_pmos"])

    values = ngspice(bench_deck("pair_pmos", [cell], kit_library), ["current_ua", "mismatch_pct"])

    assert values["current_ua"] == pytest.approx(22.5, abs=0.05)
    assert values["mismatch_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("side, drain, sign", [("A", "d1", 1), ("B", "d2", -1)])
def test_pair_pmos_mismatch_has_the_sign_of_the_larger_side(ngspice, kit_library, tmp_path, side, drain, sign):
    # A third finger on one side: 100 (3 - 2) / 2.5 = 40 percent. A wider finger
    # would not do, because the kit's models are binned in width.
    cell = rendered(tmp_path, PARAMETER_SET["pair_pmos"])
    gate = {"d1": "g1", "d2": "g2"}[drain]
    extra = f"X{side}3 {drain} {gate} s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1\n.ends"
    cell.write_text(cell.read_text().replace(".ends", extra))

    values = ngspice(bench_deck("pair_pmos", [cell], kit_library), ["mismatch_pct"])

    assert values["mismatch_pct"] == pytest.approx(sign * 40.0, abs=0.1)


# CASCODES

def small_signal(name):
    """Lines that print gm, gmb and gds of one finger of each level after the operating point."""
    model = params.DEVICES[PARAMETER_SET[name].device]["model"]
    lines = []
    for level in ("g", "c"):
        for quantity in ("gm", "gmbs", "gds"):
            lines.append(f"let {quantity}_{level} = @m.xdut.x{level}1.m{model}[{quantity}]")
            lines.append(f"print {quantity}_{level}")
    return "\n".join(lines)


@pytest.mark.parametrize("name", ["cascode_nmos", "cascode_pmos"])
def test_cascode_rout_matches_the_small_signal_formula(ngspice, kit_library, tmp_path, name):
    primitive = PARAMETER_SET[name]
    cell = rendered(tmp_path, primitive)
    deck = bench_deck(name, [cell], kit_library, [("op\n", "op\n" + small_signal(name) + "\n")])
    names = [f"{q}_{level}" for level in ("g", "c") for q in ("gm", "gmbs", "gds")]

    values = ngspice(deck, ["current_ua", "rout_mohm"] + names)

    # Each level is its fingers in parallel.
    fingers = primitive.fingers
    gate_ro = 1 / (fingers * values["gds_g"])
    cascode_ro = 1 / (fingers * values["gds_c"])
    cascode_gm = fingers * (values["gm_c"] + values["gmbs_c"])
    hand = gate_ro + cascode_ro + cascode_gm * cascode_ro * gate_ro
    assert values["current_ua"] == pytest.approx(25, abs=0.01)
    assert values["rout_mohm"] == pytest.approx(hand / 1e6, rel=0.05)
