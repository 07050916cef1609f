import re
import subprocess
import sys
from pathlib import Path

import pytest

from pistil import benches, block, link, params

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "limits"
SIZING = ROOT / "params" / "oscillator_core.toml"
PRIMITIVES = ROOT / "params" / "primitives.toml"
LINKS = ROOT / "params" / "links.toml"
LIMITS = ROOT / "signoff" / "oscillator_core.limits.toml"
DESIGN = block.load(SIZING, params.load(PRIMITIVES))
NOMINAL = link.load(LINKS)["table1_passive"]

# Link states of the band row, in fF
BAND = {(17300, 5000), (17300, 15000), (21500, 5000), (21500, 15000)}


def femtofarads(states):
    return [(round(c1 * 1e15), round(c2 * 1e15)) for c1, c2 in states]


def run_benches(sizing, limits, outdir):
    return subprocess.run([sys.executable, "-m", "pistil.benches", str(sizing), str(PRIMITIVES), str(LINKS),
                           str(limits), str(outdir)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def read_links(text):
    """Element values of every subcircuit in a deck, keyed by subcircuit and element name."""
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            cells[name] = {}
        elif fields[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name][fields[0].lower()] = fields[-1]
    return cells


# SPICE NUMBERS

@pytest.mark.parametrize("text, value", [
    ("17.3p", 17.3e-12),
    ("1meg", 1e6),
    ("1MEG", 1e6),
    ("2m", 2e-3),
    ("5", 5.0),
    (2.5, 2.5),
    (7, 7.0),
    ("1e-12", 1e-12),
    (" 3u ", 3e-6),
    ("-4.7k", -4.7e3),
    (".5n", 0.5e-9),
    ("12.3a", 12.3e-18),
    ("2T", 2e12),
])
def test_spice_number(text, value):
    assert benches.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["abc", "1.2.3p", "", "5x", "p", True, None])
def test_garbled_spice_number_is_refused(text):
    with pytest.raises(benches.BenchError, match="not a SPICE number"):
        benches.spice_number(text)


# BAND STATES

def test_band_states_of_the_specification():
    states = benches.band_states(LIMITS)

    assert len(states) == 4
    assert set(femtofarads(states)) == BAND


@pytest.mark.parametrize("case, expected", [
    ("three_states.toml", [(20000, 4000), (20000, 6500), (20000, 10000)]),
    ("scalar_text.toml", [(21500, 5000), (21500, 15000)]),
    ("scalar_number.toml", [(17300, 15000), (21500, 15000)]),
])
def test_band_states_of_a_case(case, expected):
    assert femtofarads(benches.band_states(CASES / case)) == expected


@pytest.mark.parametrize("case, message", [
    ("no_such_file.toml", "no_such_file.toml: no such limits file"),
    ("garbled.toml", "garbled.toml: not readable as TOML"),
    ("no_band_row.toml", "expected one row named frequency_band, found 0"),
    ("two_band_rows.toml", "expected one row named frequency_band, found 2"),
    ("third_key.toml", "row frequency_band must set c1 and c2 alone, got ['c1', 'c2', 'cground_p']"),
    ("no_c2.toml", "row frequency_band must set c1 and c2 alone, got ['c1']"),
    ("at_not_table.toml", "row frequency_band must set c1 and c2 in a table, got 1.73e-11"),
    ("empty_list.toml", "row frequency_band gives no c2 value"),
    ("garbled_value.toml", "not a SPICE number: '21.5q'"),
    ("spec_table.toml", "expected [[spec]] rows"),
])
def test_bad_limits_are_refused(case, message):
    with pytest.raises(benches.BenchError, match=re.escape(message)):
        benches.band_states(CASES / case)


# RENDERED DECKS

@pytest.fixture(scope="module")
def decks():
    return benches.render(DESIGN, link.load(LINKS), LIMITS)


def test_admittance_deck_holds_every_band_state(decks):
    text = decks["admittance.sp"]
    cells = read_links(text)

    assert sorted(cells) == [f"link_state{index}" for index in range(1, 5)]
    states = [(float(cell["c1"]), float(cell["c2"])) for cell in cells.values()]
    assert sorted(femtofarads(states)) == sorted(BAND)
    for name, cell in cells.items():
        assert [float(cell[element]) for element in ("l1", "l2", "r1", "r2", "k12")] == pytest.approx(
            [NOMINAL.l1, NOMINAL.l2, NOMINAL.r1, NOMINAL.r2, NOMINAL.k], rel=1e-12, abs=0), name
        instances = re.findall(rf"^X\S+ \S+ \S+ {name}$", text, re.MULTILINE)
        assert len(instances) == 1, f"{name} is placed {len(instances)} times"


def test_oscillation_deck_defaults_to_the_nominal_link(decks):
    text = decks["oscillation.sp"]
    lines = [line.split()[1:] for line in text.splitlines() if line.lower().startswith(".param")]

    assert len(lines) == 1
    defaults = {key: float(value) for key, value in (field.split("=") for field in lines[0])}
    assert defaults.keys() == {"c1", "c2", "cground_p", "cground_n"}
    assert defaults["c1"] == pytest.approx(18.7e-12, rel=1e-12, abs=0)
    assert defaults["c2"] == pytest.approx(7.5e-12, rel=1e-12, abs=0)
    assert (defaults["cground_p"], defaults["cground_n"]) == (0, 0)

    # The link reads c1 and c2 from the row parameters.
    cell = read_links(text)["link"]
    assert (cell["c1"], cell["c2"]) == ("{c1}", "{c2}")


def test_no_initial_condition(decks):
    assert {"admittance.sp", "oscillation.sp"} <= set(decks)
    for name, text in decks.items():
        assert not re.search(r"^\s*\.ic\b", text, re.IGNORECASE | re.MULTILINE), f"{name} sets .ic"
        assert not re.search(r"\buic\b", text, re.IGNORECASE), f"{name} uses uic"


# COMMAND LINE

def test_cli_writes_every_deck(tmp_path, decks):
    result = run_benches(SIZING, LIMITS, tmp_path)

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(decks)
    for name, text in decks.items():
        assert (tmp_path / name).read_text() == text


@pytest.mark.parametrize("sizing, limits, message", [
    (ROOT / "tests" / "cases" / "block" / "unknown_link.toml", LIMITS, "no link named 'no_such_link'"),
    (SIZING, CASES / "no_band_row.toml", "expected one row named frequency_band, found 0"),
    (SIZING, CASES / "spec_table.toml", "expected [[spec]] rows"),
])
def test_cli_refuses_a_bad_input(tmp_path, sizing, limits, message):
    outdir = tmp_path / "benches"
    result = run_benches(sizing, limits, outdir)

    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and message in result.stderr
    assert "Traceback" not in result.stderr
    assert not outdir.exists()


# READ-OUT OTA
OTA_SIZING = ROOT / "params" / "readout_ota.toml"
OTA_LIMITS = ROOT / "signoff" / "readout_ota.limits.toml"
OTA = block.load(OTA_SIZING, params.load(PRIMITIVES))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_with(arguments, outdir):
    return subprocess.run([sys.executable, "-m", "pistil.benches", *map(str, arguments), str(outdir)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def ota_decks():
    return benches.render(OTA, {}, OTA_LIMITS)


def read_cases(text):
    """Frequency, swing, transient stop and every measurement window of each common-mode case, by label."""
    cases = {}
    for part in text.split("\nalterparam freq=")[1:]:
        lines = part.splitlines()
        label = re.fullmatch(r"echo case (\S+)", next(line for line in lines if line.startswith("echo case ")))[1]
        swing = re.fullmatch(rf"alterparam swing=({NUMBER})", lines[1])[1]
        stop = re.fullmatch(rf"tran \S+ ({NUMBER}) 0 \S+", next(line for line in lines if line.startswith("tran ")))[1]
        windows = re.findall(rf"^meas tran \S+ \w+ \S+ from=({NUMBER}) to=({NUMBER})$", part, re.MULTILINE)
        assert label not in cases, f"case {label} twice"
        windows = [(float(start), float(end)) for start, end in windows]
        cases[label] = (float(lines[0]), float(swing), float(stop), windows)
    return cases


def test_ota_decks(ota_decks):
    assert sorted(ota_decks) == ["commonmode.sp", "input_load.sp", "openloop.sp", "operating_point.sp"]
    for name, text in ota_decks.items():
        assert "{{" not in text and "{%" not in text, name
        assert "Ibias avdd ibias dc 5e-06\nVocm vocm 0 dc 1.5\n" in text, name


# Inner devices are read by name in the operating-point deck alone, so the
# open-loop deck also runs on a stand-in cell and on an extraction.
def test_only_the_operating_point_deck_reads_inner_devices(ota_decks):
    for name, text in ota_decks.items():
        assert ("@m.xdut." in text) == (name == "operating_point.sp"), name
    lines = ota_decks["operating_point.sp"].splitlines()
    assert sum(line.startswith("let sink_ua = ") and line.count("[id]") == 6 for line in lines) == 1
    assert sum(line.startswith("let trim_ua = ") and line.count("[id]") == 2 for line in lines) == 1


# The post script counts the points of this sweep and reads this vector.
def test_openloop_sweep_is_the_post_script_one(ota_decks):
    lines = ota_decks["openloop.sp"].splitlines()

    assert "ac dec 100 1.0 10000000000.0" in lines
    assert "write openloop.raw gain" in lines


def test_commonmode_cases(ota_decks):
    cases = read_cases(ota_decks["commonmode.sp"])

    assert sorted(cases) == ["12mhz_1.0v", "12mhz_2.5v", "14mhz_1.0v", "14mhz_2.5v"]
    assert {(frequency, swing) for frequency, swing, _, _ in cases.values()} == {
        (12e6, 1.0), (12e6, 2.5), (14e6, 1.0), (14e6, 2.5)}
    for label, (frequency, swing, stop, windows) in cases.items():
        assert label == f"{frequency / 1e6:g}mhz_{swing:.1f}v"
        assert len(windows) == 3, label
        for start, end in windows:
            assert end == stop, label
            assert (end - start) * frequency == pytest.approx(20, rel=1e-8, abs=0), label
            assert start == pytest.approx(1e-6, rel=1e-12, abs=0), label


def test_commonmode_cases_read_their_own_swing(ota_decks):
    text = ota_decks["commonmode.sp"]
    for label, (_, swing, _, _) in read_cases(text).items():
        part = text[text.index(f"* {label}:"):text.index(f"echo case {label}")]
        assert f"let gain = out_peak_v / {swing}\n" in part, label


def test_ota_cli_takes_no_link_file(tmp_path, ota_decks):
    result = run_with([OTA_SIZING, PRIMITIVES, OTA_LIMITS], tmp_path)

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(ota_decks)
    for name, text in ota_decks.items():
        assert (tmp_path / name).read_text() == text


@pytest.mark.parametrize("arguments, message", [
    ([OTA_SIZING, PRIMITIVES, LINKS, OTA_LIMITS], f"error: readout_ota has no link, but {LINKS} was given\n"),
    ([SIZING, PRIMITIVES, LIMITS],
     "error: oscillator_core runs with link 'table1_passive', but no link file was given\n"),
], ids=["ota_with_links", "core_without_links"])
def test_cli_refuses_a_link_file_that_does_not_fit(tmp_path, arguments, message):
    outdir = tmp_path / "benches"
    result = run_with(arguments, outdir)

    assert result.returncode == 1
    assert result.stderr == message
    assert not outdir.exists()
