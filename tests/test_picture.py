import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# KLayout's Python module, as the README names it for pictures
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


def draw(*arguments):
    return subprocess.run([PYTHON, "-m", "pistil.picture", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_block_picture_has_the_asked_size(drawn_block, tmp_path):
    png = tmp_path / "block.png"
    result = draw(drawn_block / "gds" / "oscillator_core.gds", png, "--width", 120, "--height", 400)
    assert result.returncode == 0, result.stderr
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (120, 400)


@pytest.mark.parametrize("content", [None, b"not a layout"])
def test_missing_or_garbled_layout_fails(tmp_path, content):
    gds = tmp_path / "cell.gds"
    if content is not None:
        gds.write_bytes(content)
    result = draw(gds, tmp_path / "cell.png")
    assert result.returncode != 0
    assert not (tmp_path / "cell.png").exists()
