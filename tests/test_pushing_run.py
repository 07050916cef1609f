import math
import re
from pathlib import Path

import pytest

from pistil import benches, block, link, params, pushing
from pistil.pushing import Corner, PushingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "pushing"
LIMITS = ROOT / "signoff" / "oscillator_core.limits.toml"
CASE_LIMITS = CASES / "two_corners.toml"
DESIGN = block.load(ROOT / "params" / "oscillator_core.toml", params.load(ROOT / "params" / "primitives.toml"))
DECK = benches.render(DESIGN, link.load(ROOT / "params" / "links.toml"), LIMITS)["pushing.sp"]

GOOD = {"pushing_pct": 4.809759907824e-02, "freq_3v0_mhz": 1.306685657165e+01,
        "freq_3v3_mhz": 1.306999899361e+01, "freq_3v6_mhz": 1.307314292736e+01}


# CORNERS
def test_corners_of_the_limits_file():
    found = [(corner.name, corner.process, corner.temp) for corner in pushing.corners(LIMITS)]
    assert found == [("tt", "tt", 27.0), ("slow", "ss", 125.0), ("fast", "ff", -40.0)]


def test_corners_keep_res_and_cap():
    assert pushing.corners(CASE_LIMITS) == [Corner("cold", "tt", 27.0), Corner("hot", "ss", 125.0, "high", "high")]


@pytest.mark.parametrize("case, message", [
    ("missing_name.toml", "corner 1 has no name"),
    ("missing_process.toml", "corner 1 has no process"),
    ("missing_temp.toml", "corner 1 has no temp"),
    ("unknown_process.toml", "corner slow has process 'slow'"),
    ("text_temp.toml", "corner tt has temp 'room'"),
    ("path_name.toml", "expected a plain word"),
    ("duplicate.toml", "corner tt is given twice"),
    ("no_corners.toml", "no corners"),
    ("corner_table.toml", r"expected \[\[corner\]\] tables"),
    ("garbled.toml", "not readable as TOML"),
    ("nothing.toml", "no such limits file"),
])
def test_corners_refuse(case, message):
    with pytest.raises(PushingError, match=message):
        pushing.corners(CASES / case)


# ROW
def test_row_of_the_limits_file():
    assert pushing.pushing_row(LIMITS) == (-0.05, 0.05, True)
    assert pushing.pushing_row(CASES / "binding.toml") == (-0.05, 0.05, False)


@pytest.mark.parametrize("case, error, message", [
    ("wrong_figure.toml", PushingError, "reads 'startup.t90_us'"),
    ("wrong_unit.toml", PushingError, "is in 'ppm'"),
    ("text_stretch.toml", PushingError, "has stretch 'yes'"),
    ("no_row.toml", benches.BenchError, "expected one row named supply_pushing, found 0"),
    ("swapped_row.toml", benches.BenchError, "not below"),
    ("garbled.toml", benches.BenchError, "not readable as TOML"),
    ("nothing.toml", benches.BenchError, "no such limits file"),
])
def test_row_refuses(case, error, message):
    with pytest.raises(error, match=message):
        pushing.pushing_row(CASES / case)


# FIGURES
def test_figures_read_once():
    assert pushing.figures((CASES / "good.out").read_text()) == GOOD


@pytest.mark.parametrize("case, message", [
    ("missing.out", "expected one freq_3v3_mhz in the output, found 0"),
    ("duplicate.out", "expected one pushing_pct in the output, found 2"),
    ("garbled.out", "freq_3v6_mhz is not a number"),
    ("nan.out", "pushing_pct is not a number"),
    ("error.out", "ngspice reported error"),
])
def test_figures_refuse(case, message):
    with pytest.raises(PushingError, match=message):
        pushing.figures((CASES / case).read_text())


# HEADER
CELL = """\
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Rbias ibias avss 100k
.ends oscillator_core
"""


def test_deck_sets_no_models_or_temperature():
    assert not re.search(r"^\.(lib|temp|include)\b", DECK, re.MULTILINE | re.IGNORECASE)


@pytest.mark.parametrize("corner, temp", [(Corner("slow", "ss", 125.0), "125"), (Corner("fast", "ff", -40.0), "-40"),
                                          (Corner("warm", "sf", 37.5), "37.5")])
def test_header_follows_the_title(corner, temp):
    lines = pushing.corner_deck(DECK, CELL, Path("/kit/sky130.lib.spice"), corner).splitlines()
    deck, cell = DECK.splitlines(), CELL.splitlines()
    assert lines[0] == deck[0]
    assert lines[1:3] == [f".lib /kit/sky130.lib.spice {corner.process}", f".temp {temp}"]
    assert lines[3:3 + len(cell)] == cell
    assert lines[3 + len(cell):] == deck[1:]


# VERDICT
@pytest.mark.parametrize("value, verdict", [(-0.05, "met"), (0.05, "met"), (0.0, "met"),
                                            (-0.0501, "unmet"), (0.0501, "unmet")])
def test_verdict_edges(value, verdict):
    assert pushing.verdict(value, -0.05, 0.05) == verdict


def test_line_format():
    values = {"pushing_pct": -0.00041, "freq_3v0_mhz": 13.3133461, "freq_3v3_mhz": 13.3133099,
              "freq_3v6_mhz": 13.3132921}
    assert pushing.line(Corner("tt", "tt", 27.0), values, -0.05, 0.05, True) == (
        "pushing tt: pushing_pct = -0.0004 %, 13.313346 / 13.313310 / 13.313292 MHz at 3.0 / 3.3 / 3.6 V, "
        "row supply_pushing (stretch, -0.05 to 0.05 %) met")
    values["pushing_pct"] = 0.0512
    assert pushing.line(Corner("tt", "tt", 27.0), values, -0.05, 0.05, False).endswith(
        "row supply_pushing (binding, -0.05 to 0.05 %) unmet")


# END TO END ON A STAND-IN CELL
FREQUENCY = 13.07e6
COMMON_MODE = DESIGN.vcm_ref + 0.0234
HALF = 0.617

# Each frequency is good to 1.3e-6 and the figure to 3e-4 %, and the line
# rounds it to 4 decimals.
RESOLUTION = 4e-4

LINE = re.compile(r"^pushing (\w+): pushing_pct = (\S+) %, .* MHz at 3\.0 / 3\.3 / 3\.6 V, "
                  r"row supply_pushing \((stretch|binding), -0\.05 to 0\.05 %\) (met|unmet)$")


def stand_in(slope, latch=False):
    """Frequency FREQUENCY * (1 + slope * (v(avdd) - 3.3)), latching at 20 us in the hot 3.6 V run."""
    frequency = f"{FREQUENCY!r} * (1 + {slope!r} * (v(avdd) - 3.3))"
    half = f"{HALF!r} * sin({2 * math.pi!r} * {frequency} * time)"
    if latch:
        half = f"(temper > 100 && abs(v(avdd) - 3.6) < 0.05 && time > 20e-6 ? 0.15 : {half})"
    return f"""\
.subckt oscillator_core tank_p tank_n ibias vcm_ref avdd avss
Btank_p tank_p avss v = {COMMON_MODE!r} + {half}
Btank_n tank_n avss v = {COMMON_MODE!r} - {half}
Rbias ibias avss 100k
.ends oscillator_core
"""


def run(tmp_path, capsys, cell, limits=CASE_LIMITS, deck=DECK):
    (tmp_path / "pushing.sp").write_text(deck)
    (tmp_path / "cell.spice").write_text(cell)
    status = pushing.main([str(tmp_path / "pushing.sp"), str(tmp_path / "cell.spice"), str(limits),
                           str(tmp_path / "out")])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def results(out):
    found = {}
    for text in out.splitlines():
        match = LINE.match(text)
        if match:
            found[match.group(1)] = (float(match.group(2)), match.group(3), match.group(4))
    return found


@pytest.mark.parametrize("slope, verdict", [(0.0008, "met"), (0.0009, "unmet"), (-0.0008, "met"), (-0.0009, "unmet")])
def test_main_reads_the_row(tmp_path, capsys, slope, verdict):
    status, out, err = run(tmp_path, capsys, stand_in(slope))
    print(out, err)
    assert status == 0 and err == ""

    lines = out.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("note: res and cap of corner(s) hot are not applied")
    found = results(out)
    assert list(found) == ["cold", "hot"]
    for name, (value, kind, shown) in found.items():
        assert value == pytest.approx(60 * slope, rel=0, abs=RESOLUTION), name
        assert (kind, shown) == ("stretch", verdict), name

    # Each corner ran with its own models and temperature
    for name, process, temp in (("cold", "tt", "27"), ("hot", "ss", "125")):
        folder = tmp_path / "out" / name
        assert f"sky130.lib.spice {process}\n.temp {temp}\n" in (folder / "deck.sp").read_text()
        log = (folder / "ngspice.log").read_text()
        assert log.count(f"Doing analysis at TEMP = {temp}.000000") == 3


def test_main_names_the_corner_that_latched(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys, stand_in(0.0008, latch=True))
    print(out, err)
    assert status == 1
    assert err.startswith("error: corner hot: expected one pushing_pct in the output, found 0")
    assert "oscillation stopped before the end of a run" in err
    assert "corner cold" not in err
    assert results(out) == {"cold": (pytest.approx(0.048, rel=0, abs=RESOLUTION), "stretch", "met")}


@pytest.mark.parametrize("slope, status", [(0.0008, 0), (0.0009, 1)])
def test_main_binding_row_gates(tmp_path, capsys, slope, status):
    found, out, err = run(tmp_path, capsys, stand_in(slope), limits=CASES / "binding.toml")
    assert found == status
    verdict = "met" if status == 0 else "unmet"
    assert [shown for _, _, shown in results(out).values()] == [verdict, verdict]
    if status:
        assert err.splitlines() == [f"error: corner {name}: binding row supply_pushing is unmet" for name in ("cold", "hot")]
    else:
        assert err == ""


def test_main_without_the_cell(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys, "")
    assert status == 1
    for name in ("cold", "hot"):
        assert re.search(rf"^error: corner {name}: \S+/{name}/deck\.sp: ngspice exited 1, see ", err, re.MULTILINE)
    assert err.count("unknown subckt") == 2
    assert results(out) == {}


def test_main_time_out(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(pushing, "TIMEOUT", 0.2)
    status, out, err = run(tmp_path, capsys, stand_in(0.0008))
    assert status == 1
    lines = err.splitlines()
    assert len(lines) == 2
    for line, name in zip(lines, ("cold", "hot")):
        assert re.fullmatch(rf"error: corner {name}: \S+/{name}/deck\.sp: ngspice ran past 0\.2 s", line)


def test_main_without_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, out, err = run(tmp_path, capsys, stand_in(0.0008))
    assert (status, out, err) == (1, "", "error: PDK_ROOT is not set\n")
    assert not (tmp_path / "out").exists()


def test_main_without_the_library(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, out, err = run(tmp_path, capsys, stand_in(0.0008))
    assert status == 1 and out == ""
    assert err.startswith("error: no model library at ")


def test_main_without_ngspice(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    status, out, err = run(tmp_path, capsys, stand_in(0.0008))
    assert (status, out, err) == (1, "", "error: ngspice is not on PATH\n")


@pytest.mark.parametrize("argument, message", [(0, "cannot read"), (1, "cannot read"), (2, "no such limits file")],
                         ids=["deck", "cell", "limits"])
def test_main_missing_input(tmp_path, capsys, argument, message):
    arguments = [str(tmp_path / "pushing.sp"), str(tmp_path / "cell.spice"), str(CASE_LIMITS), str(tmp_path / "out")]
    (tmp_path / "pushing.sp").write_text(DECK)
    (tmp_path / "cell.spice").write_text(stand_in(0.0008))
    arguments[argument] = str(tmp_path / "nothing")
    assert pushing.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ") and message in captured.err


def test_main_refuses_an_empty_deck(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys, stand_in(0.0008), deck="\n")
    assert (status, out) == (1, "")
    assert err.startswith("error: ") and "is empty" in err


def test_main_refuses_bad_corners(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys, stand_in(0.0008), limits=CASES / "unknown_process.toml")
    assert (status, out) == (1, "")
    assert "corner slow has process 'slow'" in err
