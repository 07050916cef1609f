import re
import shutil
from collections import defaultdict
from pathlib import Path

import pytest

from pistil import cmfb_loop, rc_netlist
from pistil.rc_netlist import RcError

CASES = Path(__file__).parent / "cases" / "rc_netlist"
MAGIC = CASES / "magic"
SCHEMATIC = CASES / "schematic.spice"
CELL = "mini"
PORTS = ["in", "out", "vdd", "vss"]
SUPPLIES = ["vss", "vdd"]

RC_TEXT = (MAGIC / "mini.rc.spice").read_text()
C_TEXT = (MAGIC / "mini.c.spice").read_text()


def elements(text):
    return rc_netlist.read_netlist(text, CELL, "case")[1]


def reduced(rc=RC_TEXT, c=None, join=True, ports=PORTS):
    """Our netlist of the case. c defaults to the RC netlist itself, which leaves every capacitor as it is."""
    rc_elements = elements(rc)
    c_elements = rc_elements if c is None else elements(c)
    result = rc_netlist.reduce(rc_elements, c_elements, CELL, ports, SUPPLIES, join)
    return result, {element.name: element for element in elements(result.text)}


def pairs(found):
    """Capacitance between each two nets, from a netlist of pieces (NET__PIECE) or of Magic's own names."""
    totals = defaultdict(float)
    for element in found:
        if element.letter == "C":
            a, b = sorted(node.split("__")[0].rstrip("#") for node in element.nodes)
            if a != b:
                totals[a, b] += element.value
    return totals


# SUPPLIES
def test_supply_pieces_joined():
    result, written = reduced()

    for name in ("R0", "R1", "R2", "R3", "R4", "R5"):
        assert name not in written
    assert written["X0"].nodes == ["out__t0", "in__t1", "vss", "vss"]
    assert written["X1"].nodes == ["out__t1", "in__t0", "vdd", "vdd"]
    assert written["X2"].nodes == ["a_10_20__t0", "out__t2", "vss"]
    assert written["C8"].nodes == ["vdd", "vss"]
    nodes = {node for element in written.values() for node in element.nodes}
    assert not {node for node in nodes if re.match(r"(vss|vdd)(\.|__)", node)}
    assert result.resistors["vss"] == 4 and result.kept["vss"] == 0
    assert result.resistors["vdd"] == 2 and result.kept["vdd"] == 0


def test_every_supply_resistor_kept_on_request():
    result, written = reduced(join=False)

    assert len([name for name in written if name.startswith("R")]) == 12
    assert written["R0"].nodes == ["vss", "vss__n0"]
    assert written["R5"].nodes == ["vdd__t0", "vdd__t1"]
    assert written["X0"].nodes[2:] == ["vss__t2", "vss__t3"]
    assert result.kept["vss"] == 4 and result.kept["vdd"] == 2
    assert "joined" not in result.text.splitlines()[0]


# KEPT ELEMENTS
def test_other_resistors_kept():
    _, written = reduced()
    magic = {element.name: element for element in elements(RC_TEXT)}

    kept = [name for name in written if name.startswith("R")]
    assert kept == ["R6", "R7", "R8", "R9", "R10", "R11"]
    for name in kept:
        assert written[name].value == pytest.approx(magic[name].value, rel=1e-6)
    assert written["R7"].nodes == ["in__t0", "in__t1"]
    assert written["R11"].nodes == ["a_10_20__t0", "a_10_20"]


def test_capacitors_kept():
    result, written = reduced()
    magic = [element for element in elements(RC_TEXT) if element.letter == "C"]

    assert [name for name in written if name.startswith("C")] == [element.name for element in magic]
    for element in magic:
        assert written[element.name].value == pytest.approx(element.value, rel=1e-6)
    assert written["C3"].nodes == ["in__t0", "vss"]
    assert written["C9"].nodes == ["a_10_20", "vss"]
    assert result.capacitors == 10 and result.restored == 0


def test_devices_kept_with_parameters():
    _, written = reduced()

    assert written["X1"].rest == ["sky130_fd_pr__pfet_g5v0d10v5", "ad=1.16", "pd=8.58", "as=1.16", "ps=8.58",
                                  "w=4", "l=4"]
    assert written["X2"].rest == ["sky130_fd_pr__res_xhigh_po_0p35", "l=20"]


# CAPACITANCE
def test_capacitance_per_pair():
    # The pieces carry each net's coupling once more, to vss; every pair ends at the capacitance-only value
    result, written = reduced(c=C_TEXT)

    assert pairs(written.values()) == pytest.approx(pairs(elements(C_TEXT)), rel=1e-6)
    assert written["C2"].value == pytest.approx(2.1e-15) and written["C3"].value == pytest.approx(0.9e-15)
    assert written["C0"].value == pytest.approx(2e-15) and written["C1"].value == pytest.approx(1e-15)
    assert written["C9"].value == pytest.approx(0.2e-15)
    assert result.magic_farads == pytest.approx(26.5e-15) and result.farads == pytest.approx(20.7e-15)


def test_lost_coupling_restored():
    # extresist removed the node of a_10_20, and its coupling to out with it
    result, written = reduced(c=C_TEXT)

    assert written["Cpair0"].nodes == ["a_10_20", "out"]
    assert written["Cpair0"].value == pytest.approx(0.5e-15)
    assert result.restored == 1
    assert len([name for name in written if name.startswith("C")]) == 11


# NAMES
def test_one_piece_named_after_its_net():
    _, written = reduced()

    pieces = defaultdict(list)
    for element in written.values():
        for node in element.nodes:
            pieces[node.split("__")[0]].append(node)
    for net in ("in", "out", "a_10_20"):
        assert len({node for node in pieces[net] if node == net}) == 1
        assert all(node == net or cmfb_loop.piece_of(node, net) for node in pieces[net])
    assert "a_10_20__n0" not in pieces["a_10_20"] and "a_10_20__t0" in pieces["a_10_20"]


@pytest.mark.parametrize("order", [["mid.t10", "mid.t2", "mid.t30"], ["mid.t30", "mid.t2", "mid.t10"]],
                         ids=["ten first", "thirty first"])
def test_first_piece_named_after_its_net(order):
    # Pieces count up as numbers, whatever order Magic writes them in
    found = [rc_netlist.Element(f"R{number}", [a, b], [], 1.0) for number, (a, b) in enumerate(zip(order, order[1:]))]

    names = rc_netlist.node_names(found, set())
    assert names == {"mid.t2": "mid", "mid.t10": "mid__t10", "mid.t30": "mid__t30"}


def test_ports_in_schematic_order():
    result, _ = reduced(ports=["vss", "out", "in", "vdd"])

    assert result.text.splitlines()[1] == ".subckt mini vss out in vdd"


@pytest.mark.parametrize("token, farads", [
    ("14.2063f", 14.2063e-15), ("0.90766p", 0.90766e-12), ("0", 0.0), ("3", 3.0), ("1e-15", 1e-15),
    ("2MEG", 2e6), ("5a", 5e-18),
])
def test_value_of(token, farads):
    assert rc_netlist.value_of(token) == pytest.approx(farads)


@pytest.mark.parametrize("token", ["1.5x", "f", "", "1..5f"])
def test_value_of_refuses(token):
    assert rc_netlist.value_of(token) is None


# REFUSALS
@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "work"
    shutil.copytree(MAGIC, folder)
    return folder


def run(tmp_path, work, capsys, schematic=SCHEMATIC, reuse=True, layout=None):
    output = tmp_path / "out" / "mini_rc.spice"
    argv = [str(layout or tmp_path / "mini.gds"), CELL, str(schematic), str(output),
            "--join", "vss", "--join", "vdd", "--work", str(work)] + ["--reuse"] * reuse
    status = rc_netlist.main(argv)
    captured = capsys.readouterr()
    return status, captured, output


def refused(status, captured, output):
    lines = captured.err.strip().splitlines()
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith("error: "), captured.err
    assert captured.out == ""
    assert not output.exists() and not output.parent.exists()
    return lines[0]


def test_cli_writes(tmp_path, work, capsys):
    status, captured, output = run(tmp_path, work, capsys)

    assert status == 0, captured.err
    assert output.read_text() == reduced(c=C_TEXT)[0].text
    assert re.search(r"^total\s+12\s+6$", captured.out, re.M)
    assert "capacitors: 10 of Magic's, 1 pairs restored" in captured.out


def test_missing_schematic(tmp_path, work, capsys):
    line = refused(*run(tmp_path, work, capsys, schematic=tmp_path / "none.spice"))
    assert "cannot read the schematic" in line and "none.spice" in line


def test_missing_layout(tmp_path, work, capsys):
    line = refused(*run(tmp_path, work, capsys, reuse=False))
    assert line == f"error: no layout at {tmp_path / 'mini.gds'}"


@pytest.mark.parametrize("name", ["mini.rc.spice", "mini.c.spice"])
def test_missing_magic_netlist(tmp_path, work, capsys, name):
    (work / name).unlink()
    line = refused(*run(tmp_path, work, capsys))
    assert "cannot read Magic's netlist" in line and name in line


@pytest.mark.parametrize("old, new", [
    ("R5 vdd.t0 vdd.t1 0.75", "R5 vdd.t0 vdd.t1"),
    ("R5 vdd.t0 vdd.t1 0.75", "R5 vdd.t0 vdd.t1 0.75x"),
    ("C4 out vss 5f", "C4 out vss 5f 2f"),
    ("C4 out vss 5f", "V4 out vss 5"),
    ("X2 a_10_20.t0 out.t2 vss.t4 sky130_fd_pr__res_xhigh_po_0p35 l=20", "X2 l=20"),
], ids=["no value", "bad value", "extra token", "source", "no nodes"])
def test_garbled_element_line(tmp_path, work, capsys, old, new):
    (work / "mini.rc.spice").write_text(RC_TEXT.replace(old, new))
    line = refused(*run(tmp_path, work, capsys))
    assert f"cannot read the element line '{new}'" in line


def test_missing_subcircuit(tmp_path, work, capsys):
    (work / "mini.rc.spice").write_text(RC_TEXT.replace(".subckt mini", ".subckt other"))
    line = refused(*run(tmp_path, work, capsys))
    assert "expected one subcircuit mini, found 0" in line


def test_missing_port(tmp_path, work, capsys):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(".subckt mini in out vdd vss", ".subckt mini in out enable vdd vss"))
    line = refused(*run(tmp_path, work, capsys, schematic=schematic))
    assert line == "error: the port enable of the schematic is not a net of the extracted layout"


def test_missing_supply():
    with pytest.raises(RcError, match="the supply avss is not a net of the extracted layout"):
        rc_netlist.reduce(elements(RC_TEXT), elements(C_TEXT), CELL, PORTS, ["avss"])


def test_coupling_to_unknown_net():
    text = C_TEXT.replace("C6 a_10_20# vss 0.2f", "C6 a_10_20# stray 0.2f")
    with pytest.raises(RcError, match="couples a_10_20 and stray, which the RC netlist lacks"):
        rc_netlist.reduce(elements(RC_TEXT), elements(text), CELL, PORTS, SUPPLIES)


def test_no_resistor():
    text = "\n".join(line for line in RC_TEXT.splitlines() if not line.startswith("R"))
    with pytest.raises(RcError, match="holds no resistor"):
        rc_netlist.reduce(elements(text), elements(C_TEXT), CELL, PORTS, SUPPLIES)


# DRAWN BLOCK
BLOCK = "oscillator_core"
BLOCK_SUPPLIES = ("avss", "avdd")
PROBES = ("tail", "pgate", "cm_sense", "a1_bias", "a1_tail")


@pytest.fixture(scope="module")
def drawn_rc(drawn_block, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_netlist")
    output = folder / f"{BLOCK}_rc.spice"
    result, _ = rc_netlist.build(drawn_block / "gds" / f"{BLOCK}.gds", BLOCK,
                                 drawn_block / "cells" / f"{BLOCK}.spice", output, BLOCK_SUPPLIES, work=folder / "magic")
    magic = rc_netlist.read_netlist((folder / "magic" / f"{BLOCK}.rc.spice").read_text(), BLOCK, "magic")[1]
    written = rc_netlist.read_netlist(output.read_text(), BLOCK, "written")[1]
    return result, magic, written, output


def test_drawn_block_supplies_joined(drawn_rc):
    _, magic, written, _ = drawn_rc

    for element in written:
        if element.letter == "R":
            assert not (element.nodes[0] == element.nodes[1] and element.nodes[0] in BLOCK_SUPPLIES), element
    nodes = {node for element in written for node in element.nodes}
    assert not [node for node in nodes if re.match(r"(avss|avdd)__", node)]

    # Magic's own count of the resistors that are not wholly on one supply
    def off_supply(element):
        a, b = (rc_netlist.split(node)[0] for node in element.nodes)
        return not (a == b and a in BLOCK_SUPPLIES)

    resistors = [element for element in written if element.letter == "R"]
    assert len(resistors) == len([element for element in magic if element.letter == "R" and off_supply(element)])
    assert len(resistors) > 0


def test_drawn_block_capacitors_present(drawn_rc):
    result, magic, written, _ = drawn_rc

    by_name = {element.name: element for element in written}
    for element in magic:
        if element.letter == "C":
            assert element.name in by_name and len(by_name[element.name].nodes) == 2
            assert [rc_netlist.split(node)[0] for node in element.nodes] == \
                [node.split("__")[0] for node in by_name[element.name].nodes]
    assert len([element for element in written if element.letter == "C"]) == result.capacitors + result.restored


def test_drawn_block_probes(drawn_rc):
    _, _, written, output = drawn_rc

    nodes = {node for element in written for node in element.nodes}
    for net in PROBES + ("tank_p", "tank_n", "avss", "avdd"):
        assert net in nodes
    spliced = cmfb_loop.splice(output.read_text(), BLOCK, "vcm_ref", "pgate", 2, {"sky130_fd_pr__nfet_g5v0d10v5"})
    assert len(spliced.moved) == 2


def test_drawn_block_capacitance_matches_signoff(drawn_rc, drawn_block, signoff_extract, tmp_path_factory):
    # Pairs of labelled nets against signoff's capacitance-only extraction; signoff names the others by place
    _, _, written, _ = drawn_rc
    extracted = signoff_extract(BLOCK, BLOCK, drawn_block / "gds" / f"{BLOCK}.gds",
                                drawn_block / "cells" / f"{BLOCK}.spice", tmp_path_factory.mktemp("signoff_c"),
                                parasitics="c")
    theirs = pairs(rc_netlist.read_netlist(extracted.read_text(), BLOCK, "signoff")[1])
    ours = pairs(written)

    labelled = {net for key in theirs for net in key if not net.startswith("net_")}
    assert set(PROBES) <= labelled
    for key, farads in theirs.items():
        if set(key) <= labelled:
            assert ours.get(key, 0.0) == pytest.approx(farads, rel=0.02, abs=1e-18), key
    assert sum(ours.values()) == pytest.approx(sum(theirs.values()), rel=0.02)


def test_drawn_block_operating_point(drawn_rc, drawn_block, ngspice, kit_library):
    # The wires carry microamperes, so the RC netlist biases as the schematic does
    _, _, _, output = drawn_rc
    found = []
    for netlist in (output, drawn_block / "cells" / f"{BLOCK}.spice"):
        deck = f"""* {BLOCK} operating point on {netlist.name}
.lib {kit_library} tt
.include {netlist}
Vdd avdd 0 3.3
Ibias avdd ibias dc 5e-06
Vref vcm_ref 0 dc 1.5
Ltank tank_p tank_n 7.34u
Xdut tank_p tank_n ibias vcm_ref avdd 0 {BLOCK}
.control
op
let tail_v = v(xdut.tail)
let pgate_v = v(xdut.pgate)
let tank_v = v(tank_p)
print tail_v
print pgate_v
print tank_v
.endc
.end
"""
        found.append(ngspice(deck, ["tail_v", "pgate_v", "tank_v"]))

    rc, drawn = found
    assert 1.0 < rc["tank_v"] < 2.0
    for name in rc:
        assert abs(rc[name] - drawn[name]) < 5e-3, name
