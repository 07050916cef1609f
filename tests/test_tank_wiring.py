import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pistil import benches, block, link, params, tank_wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "tank_wiring"
LIMITS = ROOT / "signoff" / "oscillator_core.limits.toml"
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(ROOT / "params" / "oscillator_core.toml", PRIMITIVES)
LINKS = link.load(ROOT / "params" / "links.toml")

PLANTED_FF = 1.5
# The check takes the load mirror at its DC ratio, and at 13 MHz the mirror hands back about 11% less
AGREEMENT_FF = 0.75


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "pistil.tank_wiring", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def verdict(result, check):
    lines = [line for line in result.stdout.splitlines() if line.split(" ", 1)[-1].startswith(check)]
    assert len(lines) == 1, result.stdout + result.stderr
    return lines[0].split()[0]


def readings(path):
    found, _ = tank_wiring.readings(tank_wiring.read(path, DESIGN.name))
    return found


# LIMITS
@pytest.mark.parametrize("case", ["bias_p_past", "bias_n_past"])
def test_bias_coupling_past_the_limit_fails(case):
    result = run(CASES / f"{case}.spice")

    assert result.returncode == 1
    assert verdict(result, "bias coupling") == "FAIL"
    assert verdict(result, "node difference") == "PASS"


def test_bias_coupling_inside_the_limit_passes():
    result = run(CASES / "bias_inside.spice")

    assert result.returncode == 0, result.stdout
    assert verdict(result, "bias coupling") == "PASS"


@pytest.mark.parametrize("case", ["difference_p_past", "difference_n_past"])
def test_node_difference_past_the_limit_fails(case):
    result = run(CASES / f"{case}.spice")

    assert result.returncode == 1
    assert verdict(result, "node difference") == "FAIL"
    assert verdict(result, "bias coupling") == "PASS"


@pytest.mark.parametrize("case, sign", [("difference_p_inside", 1), ("difference_n_inside", -1)])
def test_node_difference_inside_the_limit_passes(case, sign):
    result = run(CASES / f"{case}.spice")
    found = readings(CASES / f"{case}.spice")

    assert result.returncode == 0, result.stdout
    assert found["tank_p"].differential - found["tank_n"].differential == pytest.approx(sign * 1.99)


# SUMS
def test_pieces_are_summed_under_their_net():
    found = readings(CASES / "pieces.spice")
    tank_p, tank_n = found["tank_p"], found["tank_n"]

    # The 3 fF between two pieces of tank_p couples it to nothing.
    assert tank_p.total == pytest.approx(92.55)
    assert tank_n.total == pytest.approx(90.40)
    assert tank_p.coupling["a1_bias"] == pytest.approx(1.3)
    assert tank_n.coupling["a1_bias"] == pytest.approx(0.4)
    assert tank_p.coupling["tank_n"] == tank_n.coupling["tank_p"] == pytest.approx(40)
    assert tank_p.coupling["pgate"] == pytest.approx(1.25)
    assert not any("__" in net for net in tank_p.coupling)


def test_pair_and_mirror_hand_charge_back():
    found = readings(CASES / "returns.spice")

    # tail: 3 fF from tank_n, half back to each node; pgate: 1 fF from tank_p, mirrored 2 to 1 per node
    assert found["tank_p"].total == pytest.approx(91)
    assert found["tank_n"].total == pytest.approx(93)
    assert found["tank_p"].differential == pytest.approx(91 + 40 + 1.5 + 2)
    assert found["tank_n"].differential == pytest.approx(93 + 40 - 1.5 - 2)


# INPUTS THAT CANNOT BE READ
@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "unreadable value '1.5q'"),
    ("missing_tank.spice", "no piece of tank_n"),
    ("other_cell.spice", "no subcircuit oscillator_core"),
    ("undriven_mirror.spice", "no diode"),
    ("nowhere.spice", "cannot read"),
])
def test_unreadable_input_fails(case, words):
    result = run(CASES / case)

    assert result.returncode == 1
    assert result.stdout.count("\n") == 1 and result.stdout.startswith("ERROR tank wiring:"), result.stdout
    assert words in result.stdout
    assert "PASS" not in result.stdout


def test_other_cell_is_read_when_named():
    result = run(CASES / "other_cell.spice", "--cell", "readout_ota")

    assert "no piece of a1_bias" not in result.stdout
    assert result.returncode == 0, result.stdout


# THE DRAWN BLOCK
@pytest.fixture(scope="module")
def extracted_capacitance(drawn_block, signoff_extract, tmp_path_factory):
    """The drawn core as signoff extracts it for sign-off, capacitance only."""
    return signoff_extract("oscillator_core", "oscillator_core", drawn_block / "gds" / "oscillator_core.gds",
                           drawn_block / "cells" / "oscillator_core.spice", tmp_path_factory.mktemp("tank_wiring_c"))


def piece(text, net):
    """A node of the net that the netlist uses: its first NET__ piece, or the net itself."""
    pieces = sorted(set(re.findall(rf"\b{net}__\w+", text)))
    return pieces[0] if pieces else net


@pytest.mark.parametrize("form", ["extracted_capacitance", "extracted_block"])
def test_planted_coupling_reads_exactly(form, request, tmp_path):
    source = request.getfixturevalue(form)
    text = source.read_text()
    end = f".ends {DESIGN.name}"
    assert text.count(end) == 1
    plant = f"Cplant {piece(text, 'tank_p')} {piece(text, 'a1_bias')} {PLANTED_FF}f\n"
    planted = tmp_path / source.name
    planted.write_text(text.replace(end, plant + end))

    before, after = readings(source), readings(planted)
    print(f"{form}: tank_p to a1_bias {before['tank_p'].coupling.get('a1_bias', 0):.4f} -> "
          f"{after['tank_p'].coupling['a1_bias']:.4f} fF")

    assert after["tank_p"].coupling["a1_bias"] - before["tank_p"].coupling.get("a1_bias", 0) == pytest.approx(
        PLANTED_FF, abs=1e-9)
    assert after["tank_p"].total - before["tank_p"].total == pytest.approx(PLANTED_FF, abs=1e-9)
    assert after["tank_n"].coupling.get("a1_bias", 0) == before["tank_n"].coupling.get("a1_bias", 0)
    assert after["tank_n"].total == before["tank_n"].total


@pytest.fixture(scope="module")
def admittance_at_tt(drawn_block, tmp_path_factory):
    """The admittance bench at tt on the drawn core, as signoff sim runs it: the figures and the netlist.

    The block drawn in the test's folder has no RC netlist of its own, so signoff extracts it with
    capacitance only, and the check reads the netlist that signoff simulated.
    """
    program = shutil.which("signoff")
    if program is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("admittance")
    deck = folder / "admittance.sp"
    deck.write_text(benches.render(DESIGN, LINKS, LIMITS)["admittance.sp"])
    settings = params.read_toml(ROOT / "signoff" / "oscillator_core.toml")
    lines = [f'include = "{ROOT / settings["include"]}"', "", "[[cell]]", f'name = "{DESIGN.name}"',
             f'layout = "{drawn_block / "gds" / "oscillator_core.gds"}"',
             f'schematic = "{drawn_block / "cells" / "oscillator_core.spice"}"',
             'parasitics = "c"', "", "[spice]",
             *[f'{key} = "{value}"' for key, value in settings.get("spice", {}).items()],
             "", "[[bench]]", 'name = "admittance"', f'deck = "{deck}"']
    (folder / "oscillator_core.toml").write_text("\n".join(lines) + "\n")

    try:
        result = subprocess.run([program, "sim", "oscillator_core.toml", "admittance", "--corner", "tt",
                                 "--samples", "0", "-j", "1", "--out", "out"], cwd=folder, capture_output=True,
                                text=True, timeout=600, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail("signoff sim admittance ran past 600 s")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    with open(folder / "out" / "spec" / "values.csv", newline="") as table:
        values = {row["row"]: float(row["value"]) for row in csv.DictReader(table) if row["where"] == "tt"}
    assert {"tank_capacitance_p", "tank_capacitance_n"} <= set(values), output[-2000:]
    return values, folder / "out" / "netlists" / "oscillator_core.spice"


def test_node_difference_agrees_with_the_admittance_bench(admittance_at_tt):
    values, netlist = admittance_at_tt
    found = readings(netlist)
    bench = values["tank_capacitance_p"] - values["tank_capacitance_n"]
    check = found["tank_p"].differential - found["tank_n"].differential
    total = found["tank_p"].total - found["tank_n"].total
    print(f"tank_p minus tank_n at tt: bench {bench:+.3f} fF, check {check:+.3f} fF in the differential mode, "
          f"{total:+.3f} fF in total")

    assert check == pytest.approx(bench, abs=AGREEMENT_FF)
