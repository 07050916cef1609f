import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import pytest

from pistil import block, block_layout, layout, params

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "params" / "oscillator_core.toml"

# Kit init plus a single solver thread and a fixed seed
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@pytest.fixture(scope="session")
def kit_library():
    """The kit's combined ngspice model library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no model library at {library}")
    return library


def run_ngspice(folder, deck, names):
    """Run a deck in batch mode in folder and return the named results it prints.

    The figure lines are set aside before the output is searched for ngspice's
    error words, because a figure such as cm_error_mv may hold one.
    """
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)
    try:
        result = subprocess.run([program, "-b", "deck.spice"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice ran past 300 s")
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    assert result.returncode == 0, f"ngspice exited {result.returncode}:\n{output[-2000:]}"

    values, rest = {}, output
    for name in names:
        line = rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$"
        found = re.findall(line, output, re.MULTILINE)
        assert len(found) == 1, f"expected one value of {name} in the ngspice output:\n{output[-2000:]}"
        values[name] = float(found[0])
        rest = re.sub(line, "", rest, flags=re.MULTILINE)
    for word in ("fatal", "error"):
        assert word not in rest.lower(), f"ngspice reported {word}:\n{output[-2000:]}"
    return values


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in batch mode in a folder of its own and return the named results it prints."""
    runs = []

    def run(deck, names):
        folder = tmp_path / f"run{len(runs) + 1}"
        runs.append(folder)
        return run_ngspice(folder, deck, names)

    run.folders = runs
    return run


@pytest.fixture(scope="session")
def primitive_layouts(tmp_path_factory):
    """Every primitive of the parameter set, built once: the folder that holds mag/ and gds/.

    Tests read it and never write to it; an edited copy goes to the test's own folder.
    """
    root = tmp_path_factory.mktemp("primitives")
    parameter_set = params.load(ROOT / "params" / "primitives.toml")
    for name in parameter_set.primitives:
        layout.build(parameter_set[name], root / "mag", root / "gds")
    return root


@pytest.fixture(scope="session")
def drawn_block(primitive_layouts, tmp_path_factory):
    """The oscillator core laid out from the current sources: the folder that holds cells/, mag/ and gds/.

    The primitive cells are copied in, because the block's own cell is written beside them.
    """
    root = tmp_path_factory.mktemp("block")
    parameter_set = params.load(ROOT / "params" / "primitives.toml")
    design = block.load(BLOCK, parameter_set)
    netlist = root / "cells" / f"{design.name}.spice"
    netlist.parent.mkdir()
    netlist.write_text(block.render(design, parameter_set))
    shutil.copytree(primitive_layouts / "mag", root / "mag")
    block_layout.build(BLOCK, netlist, root / "mag", root / "gds")
    return root


@pytest.fixture(scope="session")
def signoff_extract():
    """Run `signoff extract` on one cell of a signoff configuration, drawn and rendered elsewhere.

    The scratch configuration takes the limits file and the cell's parasitics from
    signoff/CONFIG.toml and names both views by absolute path. signoff runs from
    the folder, so nothing it writes lands in the repository. Returns the netlist.
    """
    def extract(config, cell, gds, netlist, folder, parasitics=None):
        program = shutil.which("signoff")
        if program is None:
            pytest.fail("signoff is not on PATH")
        settings = params.read_toml(ROOT / "signoff" / f"{config}.toml")
        entries = [entry for entry in settings.get("cell", []) if entry.get("name") == cell]
        if parasitics is None:
            parasitics = (entries[0] if entries else {}).get("parasitics",
                                                             settings.get("library", {}).get("parasitics"))

        folder.mkdir(parents=True, exist_ok=True)
        lines = [f'include = "{ROOT / settings["include"]}"', "", "[[cell]]", f'name = "{cell}"',
                 f'layout = "{gds}"', f'schematic = "{netlist}"']
        if parasitics:
            lines.append(f'parasitics = "{parasitics}"')
        (folder / f"{cell}.toml").write_text("\n".join(lines) + "\n")
        try:
            result = subprocess.run([program, "extract", f"{cell}.toml", cell], cwd=folder, capture_output=True,
                                    text=True, timeout=600, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            pytest.fail(f"signoff extract {cell} ran past 600 s")
        output = result.stdout + result.stderr
        extracted = folder / "build" / "extracted" / f"{cell}.spice"
        assert result.returncode == 0, f"signoff extract {cell} exited {result.returncode}:\n{output[-2000:]}"
        assert extracted.is_file(), f"signoff extract {cell} wrote no netlist:\n{output[-2000:]}"
        return extracted

    return extract


@pytest.fixture(scope="session")
def extracted_block(drawn_block, signoff_extract, tmp_path_factory):
    """The drawn oscillator core as `signoff extract` writes it, with resistance.

    The sign-off configuration extracts capacitance only, but the splice must
    also find A1's drains among the pieces of an RC netlist (design review R12).
    """
    return signoff_extract("oscillator_core", "oscillator_core", drawn_block / "gds" / "oscillator_core.gds",
                           drawn_block / "cells" / "oscillator_core.spice", tmp_path_factory.mktemp("extracted_block"),
                           parasitics="rc")


# BLOCK NETLISTS
def run_block(sizing, outdir):
    """pistil.block's command line on a sizing file, with the project's primitive set."""
    return subprocess.run([sys.executable, "-m", "pistil.block", str(sizing), str(ROOT / "params" / "primitives.toml"),
                           str(outdir)], cwd=ROOT, capture_output=True, text=True, timeout=60)


Instance = namedtuple("Instance", "name nets model values")


def instance(fields):
    nets = [field for field in fields[1:] if "=" not in field]
    values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return Instance(fields[0], tuple(nets[:-1]), nets[-1], values)


def read_cells(text):
    """Ports and instances of every subcircuit, keyed by name in netlist order."""
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            assert name is None, f".subckt {fields[1]} opens inside {name}"
            name = fields[1]
            assert name not in cells, f"two subcircuits named {name}"
            cells[name] = (tuple(fields[2:]), [])
        elif keyword == ".ends":
            assert fields[1:] == [name], f"{line} closes {name}"
            name = None
        else:
            assert name is not None, f"{fields[0]} sits outside a subcircuit"
            cells[name][1].append(instance(fields))
    assert name is None, f"{name} is never closed"
    return cells
