import re
import shutil
import subprocess

import pytest

# Kit init plus a single solver thread and a fixed seed
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in batch mode in this test's own folder and return the named results it prints."""
    def run(deck, names):
        program = shutil.which("ngspice")
        if program is None:
            pytest.fail("ngspice is not on PATH")
        (tmp_path / ".spiceinit").write_text(SPICEINIT)
        (tmp_path / "deck.spice").write_text(deck)
        try:
            result = subprocess.run([program, "-b", "deck.spice"], cwd=tmp_path, capture_output=True,
                                    text=True, timeout=300)
        except subprocess.TimeoutExpired:
            pytest.fail("ngspice ran past 300 s")
        output = result.stdout + result.stderr
        (tmp_path / "ngspice.out").write_text(output)
        assert result.returncode == 0, f"ngspice exited {result.returncode}:\n{output[-2000:]}"
        for word in ("fatal", "error"):
            assert word not in output.lower(), f"ngspice reported {word}:\n{output[-2000:]}"

        values = {}
        for name in names:
            found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)
            assert len(found) == 1, f"expected one value of {name} in the ngspice output:\n{output[-2000:]}"
            values[name] = float(found[0])
        return values

    return run
