import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pistil import layout, params

ROOT = Path(__file__).resolve().parent.parent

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


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in batch mode in a folder of its own and return the named results it prints.

    The figure lines are set aside before the output is searched for ngspice's
    error words, because a figure such as cm_error_mv may hold one.
    """
    runs = []

    def run(deck, names):
        program = shutil.which("ngspice")
        if program is None:
            pytest.fail("ngspice is not on PATH")
        folder = tmp_path / f"run{len(runs) + 1}"
        runs.append(folder)
        folder.mkdir()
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
