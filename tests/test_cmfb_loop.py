import math
import re
import types
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest

from pistil import block, cmfb_loop, link, params, schematic
from pistil.cmfb_loop import LoopError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "cmfb_loop"
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(ROOT / "params" / "oscillator_core.toml", PRIMITIVES)
LINKS = link.load(ROOT / "params" / "links.toml")
CELL = block.render(DESIGN, PRIMITIVES)
FLAT = (CASES / "flat_schematic.spice").read_text()
HIERARCHICAL = (CASES / "hierarchical.spice").read_text()
EXTRACTED = (CASES / "rc_extracted.spice").read_text()
OTA = block.load(ROOT / "params" / "readout_ota.toml", PRIMITIVES)
OTA_CELL = block.render_cells(OTA, PRIMITIVES)["readout_ota"]

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS = ["tank_p", "tank_n", "ibias", "vcm_ref", "avdd", "avss"]
SPLICED_PORTS = PORTS + ["a1_out", "pgate"]
HEADER = ".subckt oscillator_core " + " ".join(PORTS)
BENCH_GRID = numpy.logspace(0, 9, 901)    # 1 Hz to 1 GHz, 100 points a decade as in the bench
OTA_PORTS = ["in_p", "in_n", "out_p", "out_n", "vocm", "ibias", "avdd", "avss"]


def edited(text, old, new):
    assert text.count(old) == 1, f"{old!r} appears {text.count(old)} times"
    return text.replace(old, new)


def splice_cell(text, count=2):
    return cmfb_loop.splice(text, "oscillator_core", "vcm_ref", "pgate", count, {NFET})


# PIECES
@pytest.mark.parametrize("node, piece", [
    ("pgate", True), ("PGATE", True), ("pgate__3", True), ("pgate__label3xt1", True), ("PGATE__x", True),
    ("pgate2", False), ("pgate_3", False), ("pgatex", False), ("pgate__", False), ("xpgate__3", False),
    ("Xa1_pair.pgate", False),
])
def test_piece_of(node, piece):
    assert cmfb_loop.piece_of(node, "pgate") is piece


X0_LINE = "X0 a_12_34# vcm_ref__2 pgate__3 avss"


@pytest.mark.parametrize("piece", ["pgate__3", "pgate__label3xt1", "PGATE__x"])
def test_splice_takes_pieces(piece):
    spliced = splice_cell(edited(EXTRACTED, X0_LINE, f"X0 a_12_34# vcm_ref__label2xt0 {piece} avss"))
    assert spliced.moved == ["X0", "X1"]
    assert "X0 a_12_34# vcm_ref__label2xt0 a1_out avss" in spliced.text


@pytest.mark.parametrize("piece", ["pgate2", "pgate_3"])
def test_splice_refuses_other_nets(piece):
    with pytest.raises(LoopError, match=re.escape("found 1 (X1)")):
        splice_cell(edited(EXTRACTED, X0_LINE, f"X0 a_12_34# vcm_ref__2 {piece} avss"))


# CORRECTION PATH
def test_expected_path():
    assert cmfb_loop.expected(DESIGN, PRIMITIVES) == ("vcm_ref", "pgate", 2, {NFET})


# expected() reads only the block's name and its roles
ROLES = DESIGN.primitives
OTA_ROLES = OTA.primitives


@pytest.mark.parametrize("name, roles, message", [
    ("other_core", ROLES, "no correction path is known for block other_core"),
    ("oscillator_core", {role: name for role, name in ROLES.items() if role != "a1_pair"}, "no primitive role a1_pair"),
    ("oscillator_core", dict(ROLES, a1_pair="a1_tail"), "a1_pair must be one of pair, mirror, but a1_tail is an array"),
    ("readout_ota", {role: name for role, name in OTA_ROLES.items() if role != "a2_load"},
     "no primitive role a2_load"),
    ("readout_ota", dict(OTA_ROLES, a2_load="a2_tail"), "a2_load must be one of pair, mirror, but a2_tail is an array"),
], ids=["block", "role", "kind", "ota_role", "ota_kind"])
def test_expected_path_refuses(name, roles, message):
    with pytest.raises(LoopError, match=message):
        cmfb_loop.expected(types.SimpleNamespace(name=name, primitives=roles), PRIMITIVES)


# SPLICE ON THE BLOCK SCHEMATIC
def test_splice_block_schematic():
    gate, drain, count, models = cmfb_loop.expected(DESIGN, PRIMITIVES)
    spliced = cmfb_loop.splice(CELL, DESIGN.name, gate, drain, count, models)

    assert len(spliced.moved) == 2
    assert spliced.ports == SPLICED_PORTS

    # Spliced again, no finger is left on pgate and both sit on a1_out
    with pytest.raises(LoopError, match=re.escape("found 0 (none)")):
        cmfb_loop.splice(spliced.text, DESIGN.name, gate, drain, count, models, joined="a1_again")
    again = cmfb_loop.splice(spliced.text, DESIGN.name, gate, "a1_out", count, models, joined="a1_again")
    assert again.moved == spliced.moved


# READ-OUT OTA
# The correction is A2's mirror output, two pfet fingers drawn inside Xa2_load.
A2_LOAD = "Xa2_load a2_mirror cmfb avdd avdd a2_load"
A2_FINGER_2 = f"XO2 out ref s b {PFET} w=4 l=1 nf=1\n"


def splice_ota(text):
    return cmfb_loop.splice(text, "readout_ota", "a2_mirror", "cmfb", 2, {PFET})


def test_expected_path_of_the_ota():
    assert cmfb_loop.expected(OTA, PRIMITIVES) == ("a2_mirror", "cmfb", 2, {PFET})


# a2_load draws as many out fingers as reference fingers, so a mirror of 2 and 18 tells them apart
def test_expected_count_is_the_mirror_output():
    design = types.SimpleNamespace(name="readout_ota", primitives=dict(OTA_ROLES, a2_load="mirror_nmos"))
    assert (PRIMITIVES["mirror_nmos"].ref_fingers, PRIMITIVES["mirror_nmos"].out_fingers) == (2, 18)

    assert cmfb_loop.expected(design, PRIMITIVES) == ("a2_mirror", "cmfb", 18, {NFET})


def test_splice_ota_schematic():
    spliced = splice_ota(OTA_CELL)

    assert spliced.moved == ["Xa2_load.XO1", "Xa2_load.XO2"]
    assert spliced.ports == OTA_PORTS + ["a1_out", "cmfb"]

    # Only the header and the load's instance change, and the load's copy moves its out fingers alone
    copy = subcircuit(OTA_CELL, "a2_load")
    copy = edited(copy, ".subckt a2_load ref out s b\n", ".subckt a2_load_a1_out ref out s b a1_out\n")
    copy = edited(edited(copy, "\nXO1 out ", "\nXO1 a1_out "), "\nXO2 out ", "\nXO2 a1_out ")
    copy = edited(copy, ".ends a2_load\n", ".ends a2_load_a1_out\n")
    header = ".subckt readout_ota " + " ".join(OTA_PORTS)
    expected = edited(OTA_CELL, header + "\n", header + " a1_out cmfb\n")
    expected = edited(expected, A2_LOAD + "\n", A2_LOAD.replace(" a2_load", " a1_out a2_load_a1_out") + "\n")
    expected = edited(expected, ".ends readout_ota\n", ".ends readout_ota\n\n" + copy)
    assert spliced.text == expected


@pytest.mark.parametrize("text, found", [
    (edited(OTA_CELL, A2_FINGER_2, ""), "found 1 (Xa2_load.XO1)"),
    (edited(OTA_CELL, A2_FINGER_2, A2_FINGER_2 + A2_FINGER_2.replace("XO2", "XO3")),
     "found 3 (Xa2_load.XO1, Xa2_load.XO2, Xa2_load.XO3)"),
    (edited(OTA_CELL, A2_LOAD + "\n", A2_LOAD + "\n" + f"XM3 cmfb a2_mirror avdd avdd {PFET} w=4 l=1 nf=1\n"),
     "found 3 (Xa2_load.XO1, Xa2_load.XO2, XM3)"),
], ids=["one_finger", "third_finger", "third_in_cell"])
def test_splice_ota_refuses_a_wrong_count(text, found):
    message = f"expected 2 drains on cmfb with gate a2_mirror in readout_ota, {found}"
    with pytest.raises(LoopError, match=re.escape(message)):
        splice_ota(text)


def test_ota_deck_maps_every_port():
    spliced = splice_ota(OTA_CELL)
    text = cmfb_loop.deck("readout_ota", spliced.ports, "/run/header.spice", "/run/spliced.spice", None, OTA, "cmfb")
    lines = text.splitlines()

    assert "Xdut in_p in_n out_p out_n vocm ibias avdd 0 a1_out cmfb readout_ota" in lines
    assert "Vprobe a1_out cmfb dc 0 ac {vinject}" in lines
    bench = {"Ibias avdd ibias dc 5e-06", "Vocm vocm 0 dc 1.5", "Cload_p out_p 0 0.5p", "Cload_n out_n 0 0.5p"}
    assert bench <= set(lines)
    assert "{{" not in text and "link" not in text.lower()


@pytest.mark.parametrize("ports, message", [
    (OTA_PORTS + ["a1_out", "cmfb", "spare"], "ports of readout_ota with no bench node: spare"),
    (PORTS + ["a1_out", "cmfb"], "ports of readout_ota with no bench node: tank_p, tank_n, vcm_ref"),
], ids=["spare", "core_ports"])
def test_ota_deck_refuses_an_unmapped_port(ports, message):
    with pytest.raises(LoopError, match=re.escape(message)):
        cmfb_loop.deck("readout_ota", ports, "/run/header.spice", "/run/spliced.spice", None, OTA, "cmfb")


# SPLICE ON A FLAT SCHEMATIC
FINGER_1 = f"XA1R1 pgate vcm_ref a1_tail avss {NFET} w=4 l=2 nf=1"
FINGER_2 = f"XA1R2 pgate vcm_ref a1_tail avss {NFET} w=4 l=2 nf=1\n"


def test_splice_flat_schematic():
    spliced = splice_cell(FLAT)

    assert spliced.moved == ["XA1R1", "XA1R2"]
    assert spliced.ports == SPLICED_PORTS

    before = FLAT.splitlines()
    after = spliced.text.splitlines()
    assert len(after) == len(before)
    changed = {index: line for index, line in enumerate(after) if line != before[index]}
    assert changed == {
        before.index(HEADER): HEADER + " a1_out pgate",
        before.index(FINGER_1): FINGER_1.replace("XA1R1 pgate", "XA1R1 a1_out"),
        before.index(FINGER_2.strip()): FINGER_2.strip().replace("XA1R2 pgate", "XA1R2 a1_out"),
    }


def test_splice_leaves_other_models():
    other = f"XA1P1 pgate vcm_ref avdd avdd {PFET} w=5 l=2 nf=1"
    spliced = splice_cell(edited(FLAT, FINGER_2, FINGER_2 + other + "\n"))

    assert spliced.moved == ["XA1R1", "XA1R2"]
    assert other in spliced.text.splitlines()


def test_splice_keeps_pgate_port():
    spliced = splice_cell(edited(FLAT, HEADER + "\n", HEADER + " pgate\n"))

    assert spliced.ports == PORTS + ["pgate", "a1_out"]
    assert HEADER + " pgate a1_out" in spliced.text.splitlines()


def test_splice_header_with_params_keyword():
    spliced = splice_cell(edited(FLAT, HEADER + "\n", HEADER + " params: mult=1\n"))
    assert spliced.ports == SPLICED_PORTS
    assert HEADER + " a1_out pgate params: mult=1" in spliced.text.splitlines()


# SPLICE INTO AN INSTANCE
A1_PAIR = "Xa1_pair avdd pgate cm_sense vcm_ref a1_tail avss a1_pair"
A1_FINGER_1 = f"XB1 d2 g2 s b {NFET} w=4"
A1_FINGER_2 = f"XB2 d2 g2 s b {NFET} w=4 l=2 nf=1\n"


def subcircuit(text, name):
    return text[text.index(f".subckt {name} "):text.index(f".ends {name}\n") + len(f".ends {name}\n")]


def test_splice_hierarchical():
    spliced = splice_cell(HIERARCHICAL)

    assert spliced.moved == ["Xa1_pair.XB1", "Xa1_pair.XB2"]
    assert spliced.ports == SPLICED_PORTS

    # The instance takes a copy of its subcircuit with a1_out as one more port
    copy = subcircuit(HIERARCHICAL, "a1_pair")
    copy = edited(copy, ".subckt a1_pair d1 d2 g1 g2 s b\n", ".subckt a1_pair_a1_out d1 d2 g1 g2 s b a1_out\n")
    copy = edited(edited(copy, "\nXB1 d2 ", "\nXB1 a1_out "), "\nXB2 d2 ", "\nXB2 a1_out ")
    copy = edited(copy, ".ends a1_pair\n", ".ends a1_pair_a1_out\n")
    expected = edited(HIERARCHICAL, HEADER + "\n", HEADER + " a1_out pgate\n")
    expected = edited(expected, A1_PAIR + "\n", A1_PAIR.replace(" a1_pair", " a1_out a1_pair_a1_out") + "\n")
    expected = edited(expected, ".ends oscillator_core\n", ".ends oscillator_core\n\n" + copy)
    assert spliced.text == expected


def test_splice_copies_a_shared_subcircuit():
    text = edited(HIERARCHICAL, A1_PAIR, A1_PAIR.replace(" a1_pair", " pair_nmos"))
    spliced = splice_cell(text)

    assert spliced.moved == ["Xa1_pair.XB1", "Xa1_pair.XB2"]
    lines = spliced.text.splitlines()
    assert "Xpair tank_p tank_n tank_n tank_p tail avss pair_nmos" in lines
    assert "Xa1_pair avdd pgate cm_sense vcm_ref a1_tail avss a1_out pair_nmos_a1_out" in lines
    assert subcircuit(HIERARCHICAL, "pair_nmos") in spliced.text
    assert ".subckt pair_nmos_a1_out d1 d2 g1 g2 s b a1_out" in lines


def test_splice_follows_nested_instances():
    text = edited(HIERARCHICAL, A1_PAIR, "Xa1 avdd pgate cm_sense vcm_ref a1_tail avss a1")
    text += "\n.subckt a1 out_p out_n in_p in_n tail b\nXa1_pair out_p out_n in_p in_n tail b a1_pair\n.ends a1\n"
    spliced = splice_cell(text)

    assert spliced.moved == ["Xa1.Xa1_pair.XB1", "Xa1.Xa1_pair.XB2"]
    lines = spliced.text.splitlines()
    assert "Xa1 avdd pgate cm_sense vcm_ref a1_tail avss a1_out a1_a1_out" in lines
    assert ".subckt a1_a1_out out_p out_n in_p in_n tail b a1_out" in lines
    assert "Xa1_pair out_p out_n in_p in_n tail b a1_out a1_pair_a1_out" in lines
    assert ".subckt a1_pair_a1_out d1 d2 g1 g2 s b a1_out" in lines
    assert f"XB1 a1_out g2 s b {NFET} w=4 l=2 nf=1" in lines


def test_splice_copy_takes_a_free_name():
    text = HIERARCHICAL + "\n.subckt a1_pair_a1_out a b\nR1 a b 1k\n.ends a1_pair_a1_out\n"
    spliced = splice_cell(text)

    assert A1_PAIR.replace(" a1_pair", " a1_out a1_pair_a1_out_2") in spliced.text.splitlines()
    assert ".subckt a1_pair_a1_out_2 d1 d2 g1 g2 s b a1_out" in spliced.text.splitlines()


def test_splice_leaves_inner_nets_named_like_the_drain():
    # An inner net called pgate that no port brings out is not the cell's pgate
    planted = f"XN1 pgate g2 s b {NFET} w=4 l=2 nf=1\n"
    spliced = splice_cell(edited(HIERARCHICAL, A1_FINGER_2, A1_FINGER_2 + planted))

    assert spliced.moved == ["Xa1_pair.XB1", "Xa1_pair.XB2"]
    assert planted.strip() in spliced.text.splitlines()


# REFUSALS
BLOCK_ONLY = FLAT.split(".ends oscillator_core")[0]

FAULTS = {
    # flat schematic
    "flat_no_device": (edited(edited(FLAT, "XA1R1 pgate", "XA1R1 a1_drain"), "XA1R2 pgate", "XA1R2 a1_drain"),
                       re.escape("found 0 (none)")),
    "flat_drain_elsewhere": (edited(FLAT, "XA1R2 pgate", "XA1R2 a1_drain"), re.escape("found 1 (XA1R1)")),
    "flat_one_finger": (edited(FLAT, FINGER_2, ""), re.escape("found 1 (XA1R1)")),
    "flat_three_fingers": (edited(FLAT, FINGER_2, FINGER_2 + FINGER_2.replace("XA1R2", "XA1R3")),
                           re.escape("found 3 (XA1R1, XA1R2, XA1R3)")),
    "flat_no_subckt": (edited(FLAT, HEADER + "\n", ""), "an .ends with no .subckt before it"),
    "flat_other_name": (edited(FLAT, HEADER + "\n", HEADER.replace("oscillator_core", "other_core") + "\n"),
                        "expected one subcircuit oscillator_core, found 0"),
    "flat_two_subckts": (FLAT + BLOCK_ONLY + ".ends oscillator_core\n",
                         "expected one subcircuit oscillator_core, found 2"),
    "flat_no_ends": (BLOCK_ONLY, "subcircuit oscillator_core has no .ends"),
    "flat_ends_after_next_subckt": (edited(FLAT, ".ends oscillator_core\n", ""),
                                    "subcircuit oscillator_core holds another .subckt"),
    "flat_no_ports": (edited(FLAT, HEADER + "\n", ".subckt oscillator_core\n"), "has no ports"),
    "flat_three_nodes": (edited(FLAT, "XA1R1 pgate vcm_ref a1_tail avss", "XA1R1 pgate vcm_ref a1_tail"),
                         "XA1R1: a sky130_fd_pr__nfet_g5v0d10v5 needs 4 nodes, found 3"),
    "flat_model_only": (edited(FLAT, f"XA1R1 pgate vcm_ref a1_tail avss {NFET}", "XA1R1"), "no model or nodes"),
    "flat_continuation_first": ("+ w=4 l=2\n" + FLAT, "continuation with no line before it"),
    "flat_unreadable_line": (edited(FLAT, FINGER_2, FINGER_2 + "?? pgate vcm_ref\n"), "unreadable line"),
    "flat_empty": ("", "expected one subcircuit oscillator_core, found 0"),
    "flat_both_channel_terminals": (edited(FLAT, "XA1R1 pgate vcm_ref a1_tail", "XA1R1 pgate vcm_ref pgate"),
                                    "XA1R1: both channel terminals are on pgate"),
    "flat_already_joined": (edited(FLAT, FINGER_2, FINGER_2 + "Rkeep a1_out avss 1k\n"),
                            "subcircuit oscillator_core already uses the name a1_out"),
    "flat_stray_ends": (FLAT + ".ends\n", "an .ends with no .subckt before it"),

    # hierarchical schematic
    "hierarchical_drain_elsewhere": (edited(HIERARCHICAL, "XB2 d2 g2 s b " + NFET + " w=4",
                                            "XB2 a1_drain g2 s b " + NFET + " w=4"),
                                     re.escape("found 1 (Xa1_pair.XB1)")),
    "hierarchical_three_fingers": (edited(HIERARCHICAL, A1_FINGER_2, A1_FINGER_2 + A1_FINGER_2.replace("XB2", "XB3")),
                                   re.escape("found 3 (Xa1_pair.XB1, Xa1_pair.XB2, Xa1_pair.XB3)")),
    "hierarchical_extra_device_in_cell": (
        edited(HIERARCHICAL, A1_PAIR + "\n", A1_PAIR + "\n" + FINGER_1.replace("XA1R1", "XA1X") + "\n"),
        re.escape("found 3 (Xa1_pair.XB1, Xa1_pair.XB2, XA1X)")),
    "hierarchical_no_ends_inside": (edited(HIERARCHICAL, ".ends a1_pair\n", ""),
                                    "subcircuit a1_pair holds another .subckt before its .ends"),
    "hierarchical_no_ends_at_end": (edited(HIERARCHICAL, ".ends filter_cap\n", ""),
                                    "subcircuit filter_cap has no .ends"),
    "hierarchical_instance_short": (edited(HIERARCHICAL, A1_PAIR, A1_PAIR.replace(" avss", "")),
                                    "Xa1_pair: subcircuit a1_pair has 6 ports, found 5 nodes"),
    "hierarchical_finger_short": (edited(HIERARCHICAL, A1_FINGER_1, A1_FINGER_1.replace(" b ", " ")),
                                  "Xa1_pair.XB1: a sky130_fd_pr__nfet_g5v0d10v5 needs 4 nodes, found 3"),
    "hierarchical_two_definitions": (HIERARCHICAL + "\n" + subcircuit(HIERARCHICAL, "a1_pair"),
                                     "expected one subcircuit a1_pair, found 2"),
    "hierarchical_instantiates_itself": (
        edited(HIERARCHICAL, A1_FINGER_2, A1_FINGER_2 + "Xagain d1 d2 g1 g2 s b a1_pair\n"),
        "Xa1_pair.Xagain: subcircuit a1_pair instantiates itself"),
    "hierarchical_already_joined": (edited(HIERARCHICAL, A1_FINGER_2, A1_FINGER_2 + "Rkeep a1_out b 1k\n"),
                                    "subcircuit a1_pair already uses the name a1_out"),
    "hierarchical_both_channel_terminals": (edited(HIERARCHICAL, A1_FINGER_1, A1_FINGER_1.replace(" s b", " d2 b")),
                                            "Xa1_pair.XB1: both channel terminals are on pgate"),
    "hierarchical_unreadable_line": (edited(HIERARCHICAL, A1_FINGER_2, A1_FINGER_2 + "?? d2 g2\n"),
                                     "unreadable line in a1_pair"),

    # extraction in the shape of Magic's, by hand
    "extracted_drain_elsewhere": (edited(EXTRACTED, "X1 pgate__1 ", "X1 a_70_80# "), re.escape("found 1 (X0)")),
    "extracted_extra_device": (
        edited(EXTRACTED, "R0 pgate ", f"X8 pgate__2 vcm_ref a_12_34# avss {NFET} w=4 l=2\nR0 pgate "),
        re.escape("found 3 (X0, X1, X8)")),
    "extracted_no_ends": (edited(EXTRACTED, ".ends\n", ""), "subcircuit oscillator_core has no .ends"),
    "extracted_three_nodes": (edited(EXTRACTED, X0_LINE, "X0 a_12_34# vcm_ref__2 pgate__3"),
                              "X0: a sky130_fd_pr__nfet_g5v0d10v5 needs 4 nodes, found 3"),
}


@pytest.mark.parametrize("case", FAULTS)
def test_splice_refuses(case):
    text, message = FAULTS[case]
    with pytest.raises(LoopError, match=message):
        splice_cell(text)


def test_splice_refuses_zero_count():
    with pytest.raises(LoopError, match="1 or more"):
        splice_cell(FLAT, count=0)


# SPLICE ON AN EXTRACTED NETLIST
def test_splice_extracted():
    spliced = splice_cell(EXTRACTED)

    assert spliced.moved == ["X0", "X1"]
    assert spliced.ports == SPLICED_PORTS

    # Continuation lines come back joined, which is harmless to ngspice.
    joined = re.sub(r"\n\+\s*", " ", EXTRACTED)
    expected = edited(joined, HEADER + "\n", HEADER + " a1_out pgate\n")
    expected = edited(expected, "X0 a_12_34# vcm_ref__2 pgate__3 avss", "X0 a_12_34# vcm_ref__2 a1_out avss")
    expected = edited(expected, "X1 pgate__1 vcm_ref__1 a_12_34# avss", "X1 a1_out vcm_ref__1 a_12_34# avss")
    assert spliced.text == expected


def test_splice_refuses_drain_only_in_pieces():
    text = edited(edited(EXTRACTED, "R0 pgate pgate__1 12.5\n", ""), "C2 pgate avss 0.87f\n", "")
    with pytest.raises(LoopError, match="has no node named pgate, only pieces of it or none"):
        splice_cell(text)


# SPLICE ON SIGNOFF'S EXTRACTION
# Netlists that signoff extract writes at test time, by cell, with the fixture that makes each.
# The block is spliced where expected() puts A1's correction. A pair primitive is spliced on its
# B side (d2, g2), which a1_pair's instance wires to pgate and vcm_ref, with its fingers per side.
EXTRACTIONS = {"oscillator_core": "extracted_block", "pair_nmos": "extracted_pair"}


@dataclass(frozen=True)
class Extraction:
    text: str
    cell: str
    gate: str
    drain: str
    count: int
    models: set


@pytest.fixture(scope="module")
def extracted_pair(primitive_layouts, signoff_extract, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted_pair")
    netlist = folder / "pair_nmos.spice"
    netlist.write_text(schematic.render(PRIMITIVES["pair_nmos"]))
    return signoff_extract("primitives", "pair_nmos", primitive_layouts / "gds" / "pair_nmos.gds", netlist,
                           folder / "signoff")


def read_extraction(cell, path):
    text = path.read_text()
    if cell == DESIGN.name:
        gate, drain, count, models = cmfb_loop.expected(DESIGN, PRIMITIVES)
    else:
        gate, drain, count, models = "g2", "d2", PRIMITIVES[cell].fingers, {PRIMITIVES[cell].model}
    return Extraction(text, cell, gate, drain, count, models)


@pytest.fixture(params=list(EXTRACTIONS))
def extraction(request):
    return read_extraction(request.param, request.getfixturevalue(EXTRACTIONS[request.param]))


def splice_extraction(found, text=None):
    return cmfb_loop.splice(found.text if text is None else text, found.cell, found.gate, found.drain, found.count,
                            found.models)


def line_of(lines, device):
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    assert len(found) == 1, f"{device} is on {len(found)} lines"
    return found[0]


def test_block_extraction_moves_a1_fingers(extracted_block):
    # Design review R12: on the drawn block the splice reaches A1's output fingers through the
    # NET__ pieces of their gate and drain, and finds exactly the two that a1_pair draws.
    found = read_extraction(DESIGN.name, extracted_block)
    spliced = splice_extraction(found)
    pair = PRIMITIVES[DESIGN.primitives["a1_pair"]]

    assert found.count == 2 and len(spliced.moved) == 2
    lines = cmfb_loop.logical_lines(found.text)
    for device in spliced.moved:
        tokens = lines[line_of(lines, device)].split()
        drain = [node for node in (tokens[1], tokens[3]) if cmfb_loop.piece_of(node, "pgate")]
        assert len(drain) == 1 and drain[0].lower() != "pgate"
        assert cmfb_loop.piece_of(tokens[2], "vcm_ref") and tokens[2].lower() != "vcm_ref"
        sizes = dict(token.split("=", 1) for token in tokens if "=" in token)
        assert tokens[5] == pair.model
        assert float(sizes["w"]) == pytest.approx(pair.w) and float(sizes["l"]) == pytest.approx(pair.l)


def test_splice_extraction(extraction):
    spliced = splice_extraction(extraction)

    assert len(spliced.moved) == extraction.count
    before = cmfb_loop.logical_lines(extraction.text)
    header = before[line_of(before, ".subckt")].split()
    assert header[1] == extraction.cell
    ports = header[2:]
    drain = extraction.drain
    assert spliced.ports == ports + ["a1_out"] + ([] if drain in ports else [drain])

    # Only the header and the moved drains change, each from a piece of the drain net to a1_out
    after = spliced.text.splitlines()
    assert len(after) == len(before)
    moved = [line_of(before, device) for device in spliced.moved]
    changed = [index for index in range(len(before)) if after[index] != before[index]]
    assert changed == sorted([line_of(before, ".subckt")] + moved)
    for index in moved:
        old, new = before[index].split(), after[index].split()
        assert cmfb_loop.piece_of(old[2], extraction.gate)
        differ = [position for position in range(len(old)) if old[position] != new[position]]
        assert len(differ) == 1 and differ[0] in (1, 3)
        assert cmfb_loop.piece_of(old[differ[0]], drain) and new[differ[0]] == "a1_out"


def drain_elsewhere(line, drain):
    tokens = line.split()
    position = 1 if cmfb_loop.piece_of(tokens[1], drain) else 3
    return " ".join(tokens[:position] + ["a_1_2#"] + tokens[position + 1:])


EXTRACTION_FAULTS = {
    "drain_elsewhere": (drain_elsewhere, lambda count: f"found {count - 1} "),
    "extra_device": (lambda line, drain: line + "\n" + line.replace(line.split()[0], "Xextra", 1),
                     lambda count: f"found {count + 1} "),
    "three_nodes": (lambda line, drain: " ".join(line.split()[:4] + line.split()[5:]),
                    lambda count: "needs 4 nodes, found 3"),
}


@pytest.mark.parametrize("fault", list(EXTRACTION_FAULTS) + ["no_ends"])
def test_splice_extraction_refuses(extraction, fault):
    lines = cmfb_loop.logical_lines(extraction.text)
    if fault == "no_ends":
        lines = [line for line in lines if not line.lower().startswith(".ends")]
        message = f"subcircuit {extraction.cell} has no .ends"
    else:
        change, message = EXTRACTION_FAULTS[fault]
        index = line_of(lines, splice_extraction(extraction).moved[0])
        lines[index] = change(lines[index], extraction.drain)
        message = message(extraction.count)
    with pytest.raises(LoopError, match=re.escape(message)):
        splice_extraction(extraction, "\n".join(lines) + "\n")


def test_extraction_pieces_are_named_after_labels(extraction):
    # The case of design review R12: no drain or gate of the extracted devices is a bare NET__<digits>
    moved = splice_extraction(extraction).moved
    lines = cmfb_loop.logical_lines(extraction.text)
    bare = re.compile(rf"({re.escape(extraction.drain)}|{re.escape(extraction.gate)})__\d+", re.IGNORECASE)
    for device in moved:
        nodes = lines[line_of(lines, device)].split()[1:5]
        assert not any(bare.fullmatch(node) for node in nodes)


# COMMAND
COMMAND = [str(ROOT / "params" / "oscillator_core.toml"), str(ROOT / "params" / "primitives.toml"),
           str(ROOT / "params" / "links.toml")]


def netlist_missing(folder):
    return folder / "absent.spice"


def netlist_undecodable(folder):
    path = folder / "undecodable.spice"
    path.write_bytes(b"\xff\xfe\x00garbage\x81\n")
    return path


def netlist_garbled(folder):
    path = folder / "garbled.spice"
    path.write_text(edited(CELL, HEADER + "\n", ""))
    return path


@pytest.mark.parametrize("netlist, message", [
    (None, "SIGNOFF_NETLIST is not set"),
    (netlist_missing, "cannot read"),
    (netlist_undecodable, "cannot read"),
    (netlist_garbled, "an .ends with no .subckt before it"),
], ids=["unset", "missing", "undecodable", "garbled"])
def test_command_fails(netlist, message, tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if netlist is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))

    assert cmfb_loop.main(COMMAND) == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("error: ")
    assert message in printed.err
    assert "pm_deg" not in printed.out


# MARGINS
def shaped(frequency, knots, gains_db, phases_deg):
    """Loop gain whose dB and degrees are straight lines in log f between the knots."""
    logs = numpy.log10(frequency)
    gain = numpy.interp(logs, knots, gains_db)
    phase = numpy.interp(logs, knots, phases_deg)
    return 10 ** (gain / 20) * numpy.exp(1j * numpy.radians(phase))


def two_pole(frequency, dc, first, second):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def one_finger(full):
    half = full / 2
    return half / (1 + half)


# A0 = 100, f1 = 10 kHz, f2 = 1 MHz. With u = f^2, |T| = 1 gives
# u^2 / (f1 f2)^2 + u (1/f1^2 + 1/f2^2) + 1 - A0^2 = 0, that is
# 1e-20 u^2 + 1.0001e-8 u - 9999 = 0, so u = 6.17962e11 and f = 786.105 kHz.
# The margin is 180 - atan(78.6105) - atan(0.786105) = 180 - 89.2712 - 38.1710 = 52.5577 degrees.
# At 13 MHz, 40 - 10 log10(1 + 1300^2) - 10 log10(1 + 13^2) = 40 - 62.2789 - 22.3045 = -44.5834 dB.
TWO_POLE = {"dc": 100, "first": 1e4, "second": 1e6}
TWO_POLE_UGF_HZ = 786.105e3
TWO_POLE_PM_DEG = 52.5577
TWO_POLE_GAIN_13MHZ_DB = -44.5834
TWO_POLE_DC_DB = 40.0

# R8 loop T = 4 / (jx (1 + jx)), x = f / 1 MHz. At full current x^2 (1 + x^2) = 16, so
# x^2 = (sqrt(65) - 1) / 2 = 3.53113, x = 1.87913 and the margin is 90 - atan(1.87913) = 28.0202.
# At x = 13, 20 log10(4 / (13 sqrt(170))) = -32.5422 dB.
# With one finger spliced the probe reads (T/2) / (1 + T/2) = 2 / (2 - x^2 + jx), whose
# magnitude is 1 at x^2 = 3, x = 1.73205, where the phase is -120 degrees (margin 60).
# At x = 13, 20 log10(2 / |2 - 169 + 13j|) = -38.4600 dB.
# The integrator's pole sits at 10 Hz (DC gain 4e5), so the phase at 1 Hz is -5.7 degrees
# and not -90. That moves the margins by about 3e-4 degrees.
R8 = {"dc": 4e5, "first": 10.0, "second": 1e6}
R8_UGF_HZ = 1.87913e6
R8_PM_DEG = 28.0202
R8_GAIN_13MHZ_DB = -32.5422
R8_DC_DB = 111.998    # 112.041 - 10 log10(1 + 0.1^2)
R8_ONE_UGF_HZ = 1.73205e6
R8_ONE_PM_DEG = 60.0
R8_ONE_GAIN_13MHZ_DB = -38.4600
R8_ONE_BAND_HZ = 1e5    # above it T/2 has real part below -1/2, so the one-finger reading is above 0 dB

# On arrays the only error is interpolation on the sweep's grid, which reads the one-finger
# margin 0.017 degrees high at 100 points a decade. In ngspice the probe and the 1 Hz start
# add a little, so ngspice gets wider tolerances. Both are far inside a factor
# of 2 of A0 (the crossover moves by about 40 percent), a flipped sign (the margins refuse
# the loop) or a crossing read on the wrong side.
ARRAY_PM_DEG = 0.03
ARRAY_UGF = 1e-4
ARRAY_DB = 0.01
SPICE_PM_DEG = 0.1
SPICE_UGF = 2e-3
SPICE_DB = 0.05


# Loop and (margin, crossover, gain at 13 MHz, DC gain) from the closed forms above
ARRAY_LOOPS = {
    "two_pole": (TWO_POLE, (TWO_POLE_PM_DEG, TWO_POLE_UGF_HZ, TWO_POLE_GAIN_13MHZ_DB, TWO_POLE_DC_DB)),
    "r8_full": (R8, (R8_PM_DEG, R8_UGF_HZ, R8_GAIN_13MHZ_DB, R8_DC_DB)),
}


@pytest.mark.parametrize("name", list(ARRAY_LOOPS))
def test_margins_of_a_known_loop(name):
    poles, (margin, crossover, gain_top, gain_dc) = ARRAY_LOOPS[name]
    result = cmfb_loop.margins(BENCH_GRID, two_pole(BENCH_GRID, **poles))

    assert result.pm_deg == pytest.approx(margin, abs=ARRAY_PM_DEG)
    assert result.ugf_hz == pytest.approx(crossover, rel=ARRAY_UGF, abs=0)
    assert result.gain_top_db == pytest.approx(gain_top, abs=ARRAY_DB)
    assert result.dc_gain_db == pytest.approx(gain_dc, abs=ARRAY_DB)


def test_margins_r8_one_finger():
    loop = one_finger(two_pole(BENCH_GRID, **R8))

    # Below about 3 kHz the one-finger reading is just under 0 dB, so the whole sweep is refused.
    with pytest.raises(LoopError, match="never crosses 0 dB"):
        cmfb_loop.margins(BENCH_GRID, loop)

    band = BENCH_GRID >= R8_ONE_BAND_HZ
    result = cmfb_loop.margins(BENCH_GRID[band], loop[band])
    assert result.pm_deg == pytest.approx(R8_ONE_PM_DEG, abs=ARRAY_PM_DEG)
    assert result.ugf_hz == pytest.approx(R8_ONE_UGF_HZ, rel=ARRAY_UGF, abs=0)
    assert result.gain_top_db == pytest.approx(R8_ONE_GAIN_13MHZ_DB, abs=ARRAY_DB)


# Three crossings (down at 10^3.5, up at 10^5.5, down at 10^7.25 Hz) on a grid of 0.2 decade,
# whose points miss every crossing. Gain and phase are straight in log f between the knots,
# so the crossings and their phases are read exactly.
CROSSING_GRID = numpy.logspace(0, 9, 46)
CROSSING_KNOTS = [0, 3, 4, 5, 6, 7, 8, 9]
CROSSING_GAINS = [20, 20, -20, -20, 20, 20, -60, -80]
CROSSING_UGF_HZ = 10 ** 7.25
CROSSING_GAIN_13MHZ_DB = 20 - 80 * (math.log10(13e6) - 7)    # 10.8848 dB
CROSSING_PHASES = {
    # margins 30 at 10^3.5, 60 at 10^5.5, 55 at 10^7.25
    "least_first": ([-10, -140, -160, -130, -110, -120, -140, -170], 30.0),
    # margins 60 at 10^3.5, 60 at 10^5.5, 35 at 10^7.25
    "least_last": ([-10, -110, -130, -130, -110, -140, -160, -170], 35.0),
}


@pytest.mark.parametrize("case", CROSSING_PHASES)
def test_margins_least_of_crossings(case):
    phases, margin = CROSSING_PHASES[case]
    loop = shaped(CROSSING_GRID, CROSSING_KNOTS, CROSSING_GAINS, phases)
    result = cmfb_loop.margins(CROSSING_GRID, loop)

    assert result.pm_deg == pytest.approx(margin, abs=1e-9)
    assert result.ugf_hz == pytest.approx(CROSSING_UGF_HZ, rel=1e-9, abs=0)
    assert result.gain_top_db == pytest.approx(CROSSING_GAIN_13MHZ_DB, abs=1e-9)
    assert result.dc_gain_db == pytest.approx(20, abs=1e-9)


def falling(frequency, start_db, stop_db, phase_deg):
    """Gain straight in log f from start_db to stop_db over the sweep, at a fixed phase."""
    knots = numpy.log10([frequency[0], frequency[-1]])
    return shaped(frequency, knots, [start_db, stop_db], [phase_deg, phase_deg])


@pytest.mark.parametrize("start_db, stop_db, phase_deg, margin", [
    (0.01, -40, -45, 135),
    (20, -0.01, -45, 135),
    (20, -20, -89, 91),
    (20, -20, 89, 269),
], ids=["dc_gain", "top_gain", "phase_lagging", "phase_leading"])
def test_margins_inside_limits(start_db, stop_db, phase_deg, margin):
    result = cmfb_loop.margins(BENCH_GRID, falling(BENCH_GRID, start_db, stop_db, phase_deg))
    assert result.pm_deg == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("start_db, stop_db, phase_deg, message", [
    (-0.01, -40, -45, "never crosses 0 dB"),
    (20, 0.01, -45, "still"),
    (20, -20, -91, "positive"),
    (20, -20, 91, "positive"),
], ids=["dc_gain", "top_gain", "phase_lagging", "phase_leading"])
def test_margins_past_limits(start_db, stop_db, phase_deg, message):
    with pytest.raises(LoopError, match=message):
        cmfb_loop.margins(BENCH_GRID, falling(BENCH_GRID, start_db, stop_db, phase_deg))


@pytest.mark.parametrize("start, stop", [(1, 13.01e6), (12.99e6, 1e9)], ids=["stop", "start"])
def test_margins_top_inside_sweep(start, stop):
    frequency = numpy.geomspace(start, stop, 200)
    result = cmfb_loop.margins(frequency, falling(frequency, 20, -20, -45))
    assert result.pm_deg == pytest.approx(135, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(1, 12.99e6), (13.01e6, 1e9)], ids=["stop", "start"])
def test_margins_top_outside_sweep(start, stop):
    frequency = numpy.geomspace(start, stop, 200)
    with pytest.raises(LoopError, match="outside the sweep"):
        cmfb_loop.margins(frequency, falling(frequency, 20, -20, -45))


def bad_lengths():
    return BENCH_GRID, two_pole(BENCH_GRID, **TWO_POLE)[:-1]


def bad_finite():
    loop = two_pole(BENCH_GRID, **TWO_POLE)
    loop[400] = numpy.nan
    return BENCH_GRID, loop


def bad_rising():
    frequency = BENCH_GRID.copy()
    frequency[[400, 401]] = frequency[[401, 400]]
    return frequency, two_pole(BENCH_GRID, **TWO_POLE)


def bad_zero():
    loop = two_pole(BENCH_GRID, **TWO_POLE)
    loop[400] = 0
    return BENCH_GRID, loop


def bad_single():
    return BENCH_GRID[:1], two_pole(BENCH_GRID[:1], **TWO_POLE)


@pytest.mark.parametrize("rows, message", [
    (bad_lengths, "same length"),
    (bad_finite, "not finite"),
    (bad_rising, "rising"),
    (bad_zero, "exactly zero"),
    (bad_single, "two points"),
], ids=["lengths", "finite", "rising", "zero", "single"])
def test_margins_refuse_rows(rows, message):
    with pytest.raises(LoopError, match=message):
        cmfb_loop.margins(*rows())


# LOOP DATA
LOOP_DECK = """\
loop raw file stand-in
V1 in 0 dc 0 ac 1
R1 in 0 1k
.control
{analysis}
let loop = (2 * v(in) - j(3 * v(in))) * {scale}
write loop.raw {vectors}
.endc
.end
"""


def loop_raw(ngspice, analysis="ac dec 1 1 100", scale="frequency", vectors="loop"):
    ngspice(LOOP_DECK.format(analysis=analysis, scale=scale, vectors=vectors), [])
    return ngspice.folders[-1] / "loop.raw"


def test_read_data(ngspice):
    frequency, loop = cmfb_loop.read_data(loop_raw(ngspice))
    assert frequency.tolist() == pytest.approx([1.0, 10.0, 100.0], rel=1e-12, abs=0)
    assert loop.tolist() == pytest.approx([2 - 3j, 20 - 30j, 200 - 300j], rel=1e-12, abs=0)


def test_read_data_refuses_a_transient(ngspice):
    path = loop_raw(ngspice, analysis="tran 1n 10n", scale="1")
    with pytest.raises(LoopError, match="expected one plot 'AC Analysis', found \\['Transient Analysis'\\]"):
        cmfb_loop.read_data(path)


def test_read_data_refuses_a_missing_vector(ngspice):
    path = loop_raw(ngspice, vectors="v(in)")
    with pytest.raises(LoopError, match="no trace loop"):
        cmfb_loop.read_data(path)


def test_read_data_refuses_a_garbled_file(ngspice):
    path = loop_raw(ngspice)
    text = path.read_bytes()
    path.write_bytes(text[:text.index(b"Binary:")] + b"Binary:\n" + b"\x01\x02")
    with pytest.raises(LoopError, match="not readable as an ngspice raw file"):
        cmfb_loop.read_data(path)


def test_read_data_without_a_file(tmp_path):
    with pytest.raises(LoopError, match="no raw file"):
        cmfb_loop.read_data(tmp_path / "loop.raw")


# KNOWN ANSWERS IN NGSPICE
def read_loop(folder, text, cell, count, models, header, held=None):
    """Splice the cell, run the probe deck in folder and return the splice and the loop gain.

    A held device is commented out while the splice runs and put back afterwards,
    so it stays on pgate exactly as drawn.
    """
    if held:
        text = edited(text, f"\n{held} ", f"\n*{held} ")
    spliced = cmfb_loop.splice(text, cell, "vcm_ref", "pgate", count, models)
    netlist = spliced.text
    if held:
        netlist = edited(netlist, f"\n*{held} ", f"\n{held} ")
    return spliced, run_deck(folder, cell, spliced.ports, netlist, header)


def run_deck(folder, cell, ports, netlist, header):
    folder.mkdir()
    path = folder / "cell.spice"
    path.write_text(netlist)
    deck = cmfb_loop.deck(cell, ports, header, path, LINKS[DESIGN.link], DESIGN, "pgate")
    return cmfb_loop.simulate(deck, folder)


@pytest.fixture
def standin_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=3.3\n")
    return path


# Case file, cell and (margin, crossover, gain at 13 MHz, DC gain) from the closed forms above
LOOPS = {
    "two_pole": ("two_pole.spice", (TWO_POLE_PM_DEG, TWO_POLE_UGF_HZ, TWO_POLE_GAIN_13MHZ_DB, TWO_POLE_DC_DB)),
    "two_path": ("two_path.spice", (R8_PM_DEG, R8_UGF_HZ, R8_GAIN_13MHZ_DB, R8_DC_DB)),
}


@pytest.mark.parametrize("cell", list(LOOPS))
def test_loop_in_ngspice(tmp_path, standin_header, cell):
    name, (margin, crossover, gain_top, gain_dc) = LOOPS[cell]
    text = (CASES / name).read_text()
    spliced, (frequency, loop) = read_loop(tmp_path / "run", text, cell, 2, {"finger"}, standin_header)
    result = cmfb_loop.margins(frequency, loop)

    assert spliced.moved == ["XF1", "XF2"]
    assert result.pm_deg == pytest.approx(margin, abs=SPICE_PM_DEG)
    assert result.ugf_hz == pytest.approx(crossover, rel=SPICE_UGF, abs=0)
    assert result.gain_top_db == pytest.approx(gain_top, abs=SPICE_DB)
    assert result.dc_gain_db == pytest.approx(gain_dc, abs=SPICE_DB)


def test_loop_through_an_instance_in_ngspice(tmp_path, standin_header):
    fingers = "XF1 pgate vcm_ref control avss finger\nXF2 pgate vcm_ref control avss finger\n"
    text = edited((CASES / "two_pole.spice").read_text(), fingers, "Xamp pgate vcm_ref control avss fingers\n")
    text += "\n.subckt fingers d g s b\nXF1 d g s b finger\nXF2 d g s b finger\n.ends fingers\n"
    spliced, (frequency, loop) = read_loop(tmp_path / "run", text, "two_pole", 2, {"finger"}, standin_header)
    result = cmfb_loop.margins(frequency, loop)

    assert spliced.moved == ["Xamp.XF1", "Xamp.XF2"]
    assert result.pm_deg == pytest.approx(TWO_POLE_PM_DEG, abs=SPICE_PM_DEG)
    assert result.ugf_hz == pytest.approx(TWO_POLE_UGF_HZ, rel=SPICE_UGF, abs=0)
    assert result.gain_top_db == pytest.approx(TWO_POLE_GAIN_13MHZ_DB, abs=SPICE_DB)


def test_positive_loop_in_ngspice(tmp_path, standin_header):
    text = edited((CASES / "two_pole.spice").read_text(), "pgate avss 5\n", "pgate avss -5\n")
    _, (frequency, loop) = read_loop(tmp_path / "run", text, "two_pole", 2, {"finger"}, standin_header)

    with pytest.raises(LoopError, match="positive"):
        cmfb_loop.margins(frequency, loop)


def test_r8_one_finger_in_ngspice(tmp_path, standin_header):
    text = (CASES / "two_path.spice").read_text()
    spliced, (frequency, loop) = read_loop(tmp_path / "run", text, "two_path", 1, {"finger"}, standin_header,
                                           held="XF2")

    assert spliced.moved == ["XF1"]
    assert "XF2 pgate vcm_ref control avss finger" in (tmp_path / "run" / "cell.spice").read_text().splitlines()
    with pytest.raises(LoopError, match="never crosses 0 dB"):
        cmfb_loop.margins(frequency, loop)

    band = frequency >= R8_ONE_BAND_HZ
    result = cmfb_loop.margins(frequency[band], loop[band])
    assert result.pm_deg == pytest.approx(R8_ONE_PM_DEG, abs=SPICE_PM_DEG)
    assert result.ugf_hz == pytest.approx(R8_ONE_UGF_HZ, rel=SPICE_UGF, abs=0)
    assert result.gain_top_db == pytest.approx(R8_ONE_GAIN_13MHZ_DB, abs=SPICE_DB)


# SPLICED AGAINST DRAWN ON REAL DEVICES
@pytest.fixture(scope="module")
def kit_header(kit_library, tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "header.spice"
    path.write_text(f".param vdd=3.3\n.lib {kit_library} tt\n")
    return path


@pytest.fixture(scope="module")
def full_splice(kit_header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("full_splice") / "run"
    spliced, (frequency, loop) = read_loop(folder, FLAT, "oscillator_core", 2, {NFET}, kit_header)
    assert spliced.moved == ["XA1R1", "XA1R2"]
    return frequency, loop


@pytest.fixture(scope="module")
def one_finger_splice(kit_header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_finger_splice") / "run"
    spliced, (frequency, loop) = read_loop(folder, FLAT, "oscillator_core", 1, {NFET}, kit_header, held="XA1R2")
    assert spliced.moved == ["XA1R1"]
    return frequency, loop


# The spliced and drawn decks are the same text, so the readings must agree to rounding.
SAME_READING = 1e-9


def test_spliced_matches_drawn(full_splice, kit_header, tmp_path):
    drawn = edited(FLAT, HEADER + "\n", HEADER + " a1_out pgate\n")
    for name in ("XA1R1", "XA1R2"):
        drawn = edited(drawn, f"\n{name} pgate ", f"\n{name} a1_out ")
    ports = PORTS + ["a1_out", "pgate"]

    spliced = cmfb_loop.margins(*full_splice)
    by_hand = cmfb_loop.margins(*run_deck(tmp_path / "drawn", "oscillator_core", ports, drawn, kit_header))

    assert spliced.pm_deg == pytest.approx(by_hand.pm_deg, rel=SAME_READING)
    assert spliced.ugf_hz == pytest.approx(by_hand.ugf_hz, rel=SAME_READING, abs=0)
    assert spliced.gain_top_db == pytest.approx(by_hand.gain_top_db, rel=SAME_READING)
    assert spliced.dc_gain_db == pytest.approx(by_hand.dc_gain_db, rel=SAME_READING)


# Up to 1 MHz the two A1R fingers act as one ideal split, and the one-finger reading follows
# (T/2) / (1 + T/2) of the full reading to 0.5 percent and 0.3 degrees. Above that the
# fingers' own capacitance and output conductance part them.
SPLIT_TOP_HZ = 1e6
SPLIT_MAGNITUDE = 0.01
SPLIT_PHASE_DEG = 0.5


def test_one_finger_reads_closed_half_loop(full_splice, one_finger_splice):
    frequency, full = full_splice
    _, one = one_finger_splice
    below = frequency <= SPLIT_TOP_HZ
    ratio = one[below] / one_finger(full[below])

    assert numpy.abs(numpy.abs(ratio) - 1).max() < SPLIT_MAGNITUDE
    assert numpy.abs(numpy.degrees(numpy.angle(ratio))).max() < SPLIT_PHASE_DEG

    with pytest.raises(LoopError, match="never crosses 0 dB"):
        cmfb_loop.margins(frequency, one)


@pytest.mark.xfail(strict=True, raises=LoopError,
                   reason="with one finger spliced the loop reads (T/2)/(1+T/2), -0.38 dB at 1 Hz, "
                          "so margins() has no 0 dB crossing to read a margin from")
def test_one_finger_reads_larger_margin(full_splice, one_finger_splice):
    assert cmfb_loop.margins(*one_finger_splice).pm_deg > cmfb_loop.margins(*full_splice).pm_deg


# SPLICED EXTRACTION IN NGSPICE
# The extracted pair biased as A1 at balance, 20 uA in the tail and both gates at 1.5 V.
# Spliced, with a1_out tied back to pgate through Vtie, the moved drains must carry the whole
# pgate side, about half the tail, as the unspliced pair does at pgate.
PAIR_DECK = """\
extracted pair_nmos biased as A1
.lib {library} tt
.include {netlist}
Vdd avdd 0 3.3
Vpgate pgate 0 3.3
Vsense cm_sense 0 1.5
Vref vcm_ref 0 1.5
Itail a1_tail 0 20u
{tie}
Xpair avdd pgate cm_sense vcm_ref a1_tail 0 {ports} pair_nmos
.control
op
let side = -i(vpgate)
let tied = {tied}
print side tied
.endc
.end
"""
TAIL_A = 20e-6
SPLIT = 0.01        # of half the tail, for the two sides at balance
SAME_SIDE = 1e-3    # spliced against unspliced, which differ only by the drain pieces' resistance


def test_spliced_extraction_carries_the_side(extracted_pair, ngspice, kit_library, tmp_path):
    found = read_extraction("pair_nmos", extracted_pair)
    spliced = splice_extraction(found)
    (tmp_path / "drawn.spice").write_text(found.text)
    (tmp_path / "spliced.spice").write_text(spliced.text)

    drawn = ngspice(PAIR_DECK.format(library=kit_library, netlist=tmp_path / "drawn.spice", tie="", ports="",
                                     tied="0"), ["side", "tied"])
    tied = ngspice(PAIR_DECK.format(library=kit_library, netlist=tmp_path / "spliced.spice",
                                    tie="Vtie pgate a1_out 0", ports="a1_out", tied="i(vtie)"), ["side", "tied"])

    assert drawn["side"] == pytest.approx(TAIL_A / 2, rel=SPLIT)
    assert tied["tied"] == pytest.approx(drawn["side"], rel=SAME_SIDE)
    assert tied["side"] == pytest.approx(tied["tied"], rel=1e-9)
