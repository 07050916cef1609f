import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from pistil import params, placement, schematic

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "params" / "primitives.toml"
CASES = Path(__file__).resolve().parent / "cases" / "params"

# Nets of each pattern letter, in the kit's d g s b order
NETS = {
    "pair": {"A": ("d1", "g1", "s", "b"), "B": ("d2", "g2", "s", "b"), "D": ("b", "b", "b", "b")},
    "mirror": {"R": ("ref", "ref", "s", "b"), "O": ("out", "ref", "s", "b"), "Q": ("out2", "ref", "s", "b"),
               "D": ("b", "b", "b", "b")},
    "cascode": {"G": ("mid", "g", "s", "b"), "C": ("d", "g_cas", "mid", "b"), "D": ("b", "b", "b", "b")},
    "array": {"A": ("d", "g", "s", "b"), "D": ("b", "b", "b", "b")},
}


def run_schematic(parameter_file, outdir):
    return subprocess.run([sys.executable, "-m", "pistil.schematic", str(parameter_file), str(outdir)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def read_subckt(text):
    """Name, ports and instance lines of the single subcircuit in a netlist."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0][0].lower() == ".subckt", "netlist does not begin with .subckt"
    assert lines[-1][0].lower() == ".ends", "netlist does not end with .ends"
    assert sum(line[0].lower() == ".subckt" for line in lines) == 1, "more than one .subckt"
    name, ports = lines[0][1], tuple(lines[0][2:])
    assert lines[-1][1:] == [name]
    return name, ports, lines[1:-1]


def check_devices(primitive, instances):
    names = [instance[0] for instance in instances]
    assert len(names) == len(set(names)), "instance names repeat"

    nets = Counter()
    for instance in instances:
        assert instance[0].upper().startswith("X"), f"{instance[0]} is not a subcircuit instance"
        assert instance[5] == primitive.model
        length = primitive.l_cascode if instance[0][1] == "C" and primitive.kind == "cascode" else primitive.l
        expected = {"w": schematic.size(primitive.w), "l": schematic.size(length), "nf": "1"}
        assert dict(field.split("=") for field in instance[6:]) == expected
        nets[tuple(instance[1:5])] += 1
    return nets


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("cells")
    result = run_schematic(PARAMETERS, outdir)
    assert result.returncode == 0, result.stderr
    return outdir


def test_one_file_per_primitive(rendered):
    names = params.load(PARAMETERS).primitives

    assert sorted(path.name for path in rendered.iterdir()) == sorted(f"{name}.spice" for name in names)


@pytest.mark.parametrize("name", list(params.load(PARAMETERS).primitives))
def test_subckt_and_ports(rendered, name):
    primitive = params.load(PARAMETERS)[name]
    subckt, ports, _ = read_subckt((rendered / f"{name}.spice").read_text())

    assert subckt == name
    assert ports == primitive.ports


@pytest.mark.parametrize("name", [name for name, primitive in params.load(PARAMETERS).primitives.items()
                                  if primitive.kind in NETS])
def test_fingers_and_dummies(rendered, name):
    primitive = params.load(PARAMETERS)[name]
    _, _, instances = read_subckt((rendered / f"{name}.spice").read_text())
    nets = check_devices(primitive, instances)

    dummies = sum(row.count(placement.DUMMY) for row in placement.rows_for(primitive))
    expected = {NETS[primitive.kind][label]: count for label, count in primitive.counts.items()}
    expected[NETS[primitive.kind][placement.DUMMY]] = dummies
    assert nets == expected
    assert dummies == 2 * primitive.dummies * primitive.rows


# Nets and size fields of every instance of the passive cells that the core uses
PASSIVES = {
    "cap_array": {("top1", "bottom", "w=6.04", "l=6.04"): 2, ("top2", "bottom", "w=6.04", "l=6.04"): 2,
                  ("b", "b", "w=6.04", "l=6.04"): 12},
    "filter_cap": {("top1", "bottom", "w=25", "l=25"): 16},
    "bias_cap": {("top1", "bottom", "w=25", "l=25"): 2},
    "bias_resistor": {("r1p", "r1n", "b", "l=40"): 1, ("b", "b", "b", "l=40"): 2},
}


@pytest.mark.parametrize("name", list(PASSIVES))
def test_passive_cell(rendered, name):
    primitive = params.load(PARAMETERS)[name]
    _, _, instances = read_subckt((rendered / f"{name}.spice").read_text())

    assert {instance[-2 if primitive.kind == "res_string" else -3] for instance in instances} == {primitive.model}
    assert Counter(tuple(field for field in instance[1:] if field != primitive.model) for instance in instances) \
        == PASSIVES[name]


def test_sense_strings_run_in_series(rendered):
    _, _, instances = read_subckt((rendered / "res_string.spice").read_text())
    live = [instance for instance in instances if instance[1:3] != ["b", "b"]]

    for string in ("1", "2"):
        chain = [instance[1:3] for instance in live if instance[0][1] == "AB"[int(string) - 1]]
        assert chain[0][0] == f"r{string}p" and chain[-1][1] == f"r{string}n"
        assert all(first[1] == second[0] for first, second in zip(chain, chain[1:]))
        assert len(chain) == params.load(PARAMETERS)["res_string"].segments


def test_guard_ring_is_empty(rendered):
    _, ports, instances = read_subckt((rendered / "guard_ring.spice").read_text())

    assert ports == ("ring",)
    assert instances == []


def test_no_multiplier(rendered):
    for path in rendered.iterdir():
        assert not re.search(r"\bm\s*=", path.read_text(), re.IGNORECASE), f"{path.name} carries m="


def test_rendering_is_deterministic(rendered, tmp_path):
    result = run_schematic(PARAMETERS, tmp_path)

    assert result.returncode == 0, result.stderr
    for path in rendered.iterdir():
        assert (tmp_path / path.name).read_text() == path.read_text()


@pytest.mark.parametrize("name, model, nets", [
    ("pair_nmos", "sky130_fd_pr__nfet_g5v0d10v5",
     {("d1", "g1", "s", "b"): 4, ("d2", "g2", "s", "b"): 4, ("b", "b", "b", "b"): 4}),
    ("pair_pmos", "sky130_fd_pr__pfet_g5v0d10v5",
     {("d1", "g1", "s", "b"): 2, ("d2", "g2", "s", "b"): 2, ("b", "b", "b", "b"): 4}),
    ("mirror_nmos", "sky130_fd_pr__nfet_g5v0d10v5",
     {("ref", "ref", "s", "b"): 2, ("out", "ref", "s", "b"): 18, ("b", "b", "b", "b"): 4}),
    ("mirror_pmos", "sky130_fd_pr__pfet_g5v0d10v5",
     {("ref", "ref", "s", "b"): 1, ("out", "ref", "s", "b"): 2, ("out2", "ref", "s", "b"): 2,
      ("b", "b", "b", "b"): 2}),
    ("cascode_nmos", "sky130_fd_pr__nfet_g5v0d10v5",
     {("mid", "g", "s", "b"): 4, ("d", "g_cas", "mid", "b"): 4, ("b", "b", "b", "b"): 4}),
])
def test_good_case_counts(tmp_path, name, model, nets):
    result = run_schematic(CASES / "good.toml", tmp_path)

    assert result.returncode == 0, result.stderr
    _, _, instances = read_subckt((tmp_path / f"{name}.spice").read_text())
    assert Counter(instance[5] for instance in instances) == {model: sum(nets.values())}
    assert Counter(tuple(instance[1:5]) for instance in instances) == nets


def test_sizes_at_minimum(tmp_path):
    result = run_schematic(CASES / "at_minimum.toml", tmp_path)

    assert result.returncode == 0, result.stderr
    _, _, instances = read_subckt((tmp_path / "pair_nmos.spice").read_text())
    assert {tuple(instance[6:]) for instance in instances} == {("w=0.42", "l=0.5", "nf=1")}


@pytest.mark.parametrize("value, text", [(5.0, "5"), (4, "4"), (0.42, "0.42"), (12.5, "12.5"), (100.0, "100")])
def test_size_text(value, text):
    assert schematic.size(value) == text


# BAD PARAMETER FILES

@pytest.mark.parametrize("case, message", [
    ("missing_field.toml", "pair_nmos: missing field 'l'"),
    ("garbled.toml", "not readable as TOML"),
    ("no_such_file.toml", "no such parameter file"),
    ("unplaceable_mirror.toml", "mirror_nmos: fingers cannot be placed"),
])
def test_bad_file_writes_nothing(tmp_path, case, message):
    outdir = tmp_path / "cells"
    result = run_schematic(CASES / case, outdir)

    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert not outdir.exists()


def test_bad_file_leaves_existing_folder_alone(tmp_path):
    (tmp_path / "pair_nmos.spice").write_text("old\n")
    result = run_schematic(CASES / "unplaceable_mirror.toml", tmp_path)

    assert result.returncode != 0
    assert [path.name for path in tmp_path.iterdir()] == ["pair_nmos.spice"]
    assert (tmp_path / "pair_nmos.spice").read_text() == "old\n"
