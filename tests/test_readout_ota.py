import math
from pathlib import Path

import pytest

from conftest import read_cells, run_block
from pistil import block, cmfb_loop, openloop, params, schematic

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "params" / "readout_ota.toml"
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(SIZING, PRIMITIVES)
ROLES = block.STRUCTURE["readout_ota"]
BUFFER_ROLES = ("cin_p", "cin_n", "cf_p", "cf_n", "rb")
OWN_ROLES = [role for role in ROLES if role not in BUFFER_ROLES]

PORTS = ("in_p", "in_n", "out_p", "out_n", "vocm", "ibias", "avdd", "avss")
BUFFER_PORTS = ("tank_p", "tank_n", "out_p", "out_n", "vocm", "ibias", "avdd", "avss")
SMALLEST = repr(math.ulp(0.0))

# Primitive of each role, as params/readout_ota.toml names it
PRIMITIVE_OF = {
    "bias": "ota_bias", "pair": "ota_pair", "fold": "ota_fold", "cascode_p": "ota_cascode_p",
    "cascode_n": "ota_cascode_p", "sink_p": "cascode_nmos", "sink_n": "cascode_nmos", "trim_p": "ota_trim",
    "trim_n": "ota_trim", "casn_source": "casn_source", "casn_diode": "casn_diode", "casp_sink": "casp_sink",
    "casp_diode": "casp_diode", "sense": "ota_sense", "sense_cap": "ota_sense_cap", "a2_pair": "a2_pair",
    "a2_tail": "a2_tail", "a2_load": "a2_load", "cmfb_diode": "cmfb_diode", "cin_p": "buffer_cin",
    "cin_n": "buffer_cin", "cf_p": "buffer_cf", "cf_n": "buffer_cf", "rb": "buffer_rb",
}
OWN_PRIMITIVES = list(dict.fromkeys(PRIMITIVE_OF[role] for role in OWN_ROLES))
BUFFER_PRIMITIVES = ["buffer_cin", "buffer_cf", "buffer_rb"]


def edited_sizing(folder, old, new):
    """A copy of the project's OTA sizing with one line changed."""
    text = SIZING.read_text()
    assert text.count(old) == 1, f"{old!r} appears {text.count(old)} times in {SIZING.name}"
    path = folder / SIZING.name
    path.write_text(text.replace(old, new))
    return path


def subcircuit(text, name):
    start = text.index(f".subckt {name} ")
    return text[start:text.index(f".ends {name}\n", start) + len(f".ends {name}\n")]


# LOADING
def test_project_sizing_loads():
    assert (DESIGN.name, DESIGN.kit) == ("readout_ota", "sky130A")
    assert (DESIGN.vocm, DESIGN.ibias) == (1.5, 5e-6)
    assert (DESIGN.link, DESIGN.vcm_ref) == ("", 0.0)
    assert DESIGN.primitives == PRIMITIVE_OF
    assert set(ROLES) == set(PRIMITIVE_OF)
    assert all(DESIGN.parts[role] == PRIMITIVES[name] for role, name in PRIMITIVE_OF.items())


@pytest.mark.parametrize("old, new, field", [
    ("vocm = 1.5", f"vocm = {SMALLEST}", "vocm"),
    ("ibias = 5e-6", f"ibias = {SMALLEST}", "ibias"),
])
def test_least_positive_condition_loads(tmp_path, old, new, field):
    design = block.load(edited_sizing(tmp_path, old, new), PRIMITIVES)

    assert getattr(design, field) == math.ulp(0.0)


CONDITION_FAULTS = {
    "no_vocm": ("vocm = 1.5\n", "", "{path}: conditions.vocm: missing"),
    "no_ibias": ("ibias = 5e-6\n", "", "{path}: conditions.ibias: missing"),
    "no_table": ("[conditions]\nvocm = 1.5\nibias = 5e-6\n", "", "{path}: no [conditions] table"),
    "unknown_field": ("ibias = 5e-6\n", "ibias = 5e-6\nvdd = 3.3\n", "{path}: conditions: unknown field(s) vdd"),
    "link": ("ibias = 5e-6\n", 'ibias = 5e-6\nlink = "table1_passive"\n',
             "{path}: conditions: unknown field(s) link"),
    "vcm_ref": ("ibias = 5e-6\n", "ibias = 5e-6\nvcm_ref = 1.5\n", "{path}: conditions: unknown field(s) vcm_ref"),
    "string_vocm": ("vocm = 1.5", 'vocm = "1.5"', "{path}: conditions.vocm: expected a finite number, got '1.5'"),
    "boolean_vocm": ("vocm = 1.5", "vocm = true", "{path}: conditions.vocm: expected a finite number, got True"),
    "infinite_vocm": ("vocm = 1.5", "vocm = inf", "{path}: conditions.vocm: expected a finite number, got inf"),
    "string_ibias": ("ibias = 5e-6", 'ibias = "5u"', "{path}: conditions.ibias: expected a finite number, got '5u'"),
    "nan_ibias": ("ibias = 5e-6", "ibias = nan", "{path}: conditions.ibias: expected a finite number, got nan"),
    "zero_vocm": ("vocm = 1.5", "vocm = 0", "{path}: conditions.vocm: must be positive, got 0"),
    "negative_vocm": ("vocm = 1.5", f"vocm = -{SMALLEST}",
                      f"{{path}}: conditions.vocm: must be positive, got -{SMALLEST}"),
    "zero_ibias": ("ibias = 5e-6", "ibias = 0.0", "{path}: conditions.ibias: must be positive, got 0.0"),
    "negative_ibias": ("ibias = 5e-6", "ibias = -5e-6", "{path}: conditions.ibias: must be positive, got -5e-06"),
}

# Roles that the buffer draws are held to the schematic as the OTA's own are
SIZING_FAULTS = {
    "no_buffer_role": ('rb = "buffer_rb"', "",
                       "readout_ota: primitives differ from the schematic's roles (missing ['rb'], not drawn [])"),
    "buffer_role_kind": ('cin_p = "buffer_cin"', 'cin_p = "buffer_rb"',
                         "readout_ota: primitives.cin_p must be a cap_array, but buffer_rb is a res_string"),
    "own_role_ports": ('a2_load = "a2_load"', 'a2_load = "mirror_pmos"',
                       "readout_ota: primitives.a2_load must have the ports ref out s b, "
                       "but mirror_pmos has ref out out2 s b"),
}
FAULTS = {**CONDITION_FAULTS, **SIZING_FAULTS}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_sizing_is_refused(tmp_path, fault):
    old, new, message = FAULTS[fault]
    path = edited_sizing(tmp_path, old, new)
    with pytest.raises(params.ParameterError) as caught:
        block.load(path, PRIMITIVES)

    assert str(caught.value) == message.format(path=path)


# CELLS
@pytest.fixture(scope="module")
def texts():
    return block.render_cells(DESIGN, PRIMITIVES)


def test_cells_of_the_ota(texts):
    assert list(texts) == ["readout_ota", "readout_buffer"]
    assert block.render(DESIGN, PRIMITIVES) == texts["readout_ota"]


def test_ota_cell_holds_its_own_roles(texts):
    cells = read_cells(texts["readout_ota"])

    assert list(cells) == ["readout_ota"] + OWN_PRIMITIVES
    ports, instances = cells["readout_ota"]
    assert ports == PORTS
    assert [item.name for item in instances] == [block.instance(role) for role in OWN_ROLES]
    for item in instances:
        role = item.name[1:]
        assert item.model == PRIMITIVE_OF[role]
        assert len(item.nets) == len(ROLES[role][1])
    assert not set(BUFFER_PRIMITIVES) & set(cells)


def test_buffer_cell_holds_the_ota(texts):
    text = texts["readout_buffer"]
    cells = read_cells(text)

    assert list(cells) == ["readout_buffer", "readout_ota"] + BUFFER_PRIMITIVES + OWN_PRIMITIVES
    assert text.startswith(".subckt readout_buffer " + " ".join(BUFFER_PORTS) + "\n")
    assert subcircuit(text, "readout_ota") == subcircuit(texts["readout_ota"], "readout_ota")
    for name in BUFFER_PRIMITIVES + OWN_PRIMITIVES:
        assert text.count(schematic.render(PRIMITIVES[name])) == 1, name

    ports, instances = cells["readout_buffer"]
    assert ports == BUFFER_PORTS
    assert [item.name for item in instances] == ["Xota"] + [block.instance(role) for role in BUFFER_ROLES]
    for item in instances[1:]:
        assert item.model == PRIMITIVE_OF[item.name[1:]]
        assert len(item.nets) == len(ROLES[item.name[1:]][1])


def test_ota_instance_takes_the_ota_port_order(texts):
    cells = read_cells(texts["readout_buffer"])
    item = cells["readout_buffer"][1][0]

    assert (item.name, item.model) == ("Xota", "readout_ota")
    assert item.nets == cells["readout_ota"][0] == PORTS


# COMMAND LINE
def test_cli_writes_both_cells(tmp_path, texts):
    result = run_block(SIZING, tmp_path)

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["readout_buffer.spice", "readout_ota.spice"]
    for cell, text in texts.items():
        assert (tmp_path / f"{cell}.spice").read_text() == text


@pytest.mark.parametrize("fault", ["no_vocm", "link", "zero_ibias", "no_buffer_role", "buffer_role_kind"])
def test_cli_writes_nothing_on_a_bad_sizing(tmp_path, fault):
    old, new, message = FAULTS[fault]
    path = edited_sizing(tmp_path, old, new)
    outdir = tmp_path / "cells"
    result = run_block(path, outdir)

    assert result.returncode == 1
    assert result.stderr == f"error: {message.format(path=path)}\n"
    assert not outdir.exists()


# OPEN-LOOP FIGURES
# A transconductor into R1 || C1, buffered into R2 C2: A0 = gm R1 and a pole
# at 1 / (2 pi R C) for each, 159.155 kHz and 159.155 MHz.
ONE_POLE = """\
open loop stand-in, one pole
Vin in 0 dc 0 ac 1
G1 0 out in 0 1m
R1 out 0 1meg
C1 out 0 1p
.control
{analysis}
let gain = v(out) / v(in)
write openloop.raw {vectors}
.endc
.end
"""
TWO_POLE = """\
open loop stand-in, two poles
Vin in 0 dc 0 ac 1
G1 0 n1 in 0 1m
R1 n1 0 1meg
C1 n1 0 1p
E2 n2 0 n1 0 1
R2 n2 out 1k
C2 out 0 1p
.control
ac dec 100 1 1e10
let gain = v(out) / v(in)
write openloop.raw gain
.endc
.end
"""
SWEEP = "ac dec 100 1 1e10"
GAIN = 1000
FIRST = 1 / (2 * math.pi * 1e6 * 1e-12)
SECOND = 1 / (2 * math.pi * 1e3 * 1e-12)


def closed_form(first, second=math.inf):
    """gbw_mhz, pm_deg, dc_gain_db and gain_13mhz_db of GAIN / ((1 + jf/first) (1 + jf/second)).

    With u = f^2, |T| = 1 gives u^2 / (first second)^2 + u (1/first^2 + 1/second^2) + 1 - GAIN^2 = 0.
    """
    a, b, c = (1 / (first * second)) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - GAIN ** 2
    u = -c / b if a == 0 else (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossing = math.sqrt(u)

    def gain_db(frequency):
        return 20 * math.log10(GAIN) - sum(10 * math.log10(1 + (frequency / pole) ** 2) for pole in (first, second))

    margin = 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in (first, second))
    return {"gbw_mhz": crossing / 1e6, "pm_deg": margin, "dc_gain_db": gain_db(1.0), "gain_13mhz_db": gain_db(13e6)}


# The reading interpolates on 100 points a decade: 2e-5 of the crossover,
# 2e-4 degrees and 1e-5 dB on the two-pole transfer.
UGF = 1e-4
PM_DEG = 0.01
DB = 1e-3


def raw_file(ngspice, deck):
    ngspice(deck, [])
    return ngspice.folders[-1] / "openloop.raw"


def assert_figures(found, expected):
    assert list(found) == ["gbw_mhz", "pm_deg", "dc_gain_db", "gain_13mhz_db"]
    assert found["gbw_mhz"] == pytest.approx(expected["gbw_mhz"], rel=UGF, abs=0)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=PM_DEG)
    assert found["dc_gain_db"] == pytest.approx(expected["dc_gain_db"], abs=DB)
    assert found["gain_13mhz_db"] == pytest.approx(expected["gain_13mhz_db"], abs=DB)


def test_figures_of_one_pole(ngspice):
    found = openloop.figures(raw_file(ngspice, ONE_POLE.format(analysis=SWEEP, vectors="gain")))

    # 159.155 MHz, 90.057 degrees, 60 dB and 21.757 dB
    assert_figures(found, closed_form(FIRST))


def test_figures_of_two_poles(ngspice):
    found = openloop.figures(raw_file(ngspice, TWO_POLE))

    # 125.120 MHz, 51.900 degrees, 60 dB and 21.728 dB
    assert_figures(found, closed_form(FIRST, SECOND))


# Gain in dB and phase in degrees straight in log f between knots, so every
# crossing is read exactly: down at 10^3.5 Hz, up at 10^5.5 Hz, down at
# 10^7.25 Hz, with the least margin at the first or at the last crossing.
SHAPED = """\
open loop stand-in, three crossings
V1 in 0 dc 0 ac 1
R1 in 0 1k
.control
ac dec 100 1 1e10
let x = log10(real(frequency))
let gain_db = {gain}
let phase = ({phase}) * pi / 180
let gain = 10 ^ (gain_db / 20) * (cos(phase) + j(sin(phase)))
write openloop.raw gain
.endc
.end
"""
KNOTS = [0, 3, 4, 5, 6, 7, 8, 10]
GAINS = [20, 20, -20, -20, 20, 20, -60, -100]
SHAPES = {
    # margins 30, 60 and 55 degrees
    "least_first": ([-10, -140, -160, -130, -110, -120, -140, -170], 30.0),
    # margins 60, 60 and 35 degrees
    "least_last": ([-10, -110, -130, -130, -110, -140, -160, -170], 35.0),
}


def piecewise(knots, values):
    """ngspice expression in x that is straight between the knots."""
    slopes = [(values[index + 1] - values[index]) / (knots[index + 1] - knots[index])
              for index in range(len(knots) - 1)]
    terms = [f"{values[0]} + {slopes[0]} * (x - {knots[0]})"]
    for index in range(1, len(slopes)):
        terms.append(f"{slopes[index] - slopes[index - 1]} * (x - {knots[index]}) * (x gt {knots[index]})")
    return " + ".join(terms)


@pytest.mark.parametrize("shape", SHAPES)
def test_figures_take_the_least_margin(ngspice, shape):
    phases, margin = SHAPES[shape]
    deck = SHAPED.format(gain=piecewise(KNOTS, GAINS), phase=piecewise(KNOTS, phases))
    found = openloop.figures(raw_file(ngspice, deck))

    assert found["pm_deg"] == pytest.approx(margin, abs=1e-9)
    assert found["gbw_mhz"] == pytest.approx(10 ** 7.25 / 1e6, rel=1e-9, abs=0)
    assert found["gain_13mhz_db"] == pytest.approx(20 - 80 * (math.log10(13e6) - 7), abs=1e-9)
    assert found["dc_gain_db"] == pytest.approx(20, abs=1e-9)


# One point either side of the 1001 that the bench's sweep gives
@pytest.mark.parametrize("analysis, points", [("ac lin 1000 1 1e10", 1000), ("ac lin 1002 1 1e10", 1002)])
def test_figures_refuse_a_wrong_point_count(ngspice, analysis, points):
    path = raw_file(ngspice, ONE_POLE.format(analysis=analysis, vectors="gain"))
    with pytest.raises(cmfb_loop.LoopError) as caught:
        openloop.figures(path)

    assert str(caught.value) == f"{path}: {points} points, expected 1001"


def test_figures_refuse_a_missing_vector(ngspice):
    path = raw_file(ngspice, ONE_POLE.format(analysis=SWEEP, vectors="v(out)"))
    with pytest.raises(cmfb_loop.LoopError) as caught:
        openloop.figures(path)

    assert str(caught.value) == f"{path}: no trace gain"


def test_figures_refuse_a_garbled_file(ngspice):
    path = raw_file(ngspice, ONE_POLE.format(analysis=SWEEP, vectors="gain"))
    data = path.read_bytes()
    path.write_bytes(data[:data.index(b"Binary:")] + b"Binary:\n" + b"\x01\x02")
    with pytest.raises(cmfb_loop.LoopError) as caught:
        openloop.figures(path)

    assert str(caught.value).startswith(f"{path}: not readable as an ngspice raw file (")


def test_figures_without_a_file(tmp_path):
    with pytest.raises(cmfb_loop.LoopError) as caught:
        openloop.figures(tmp_path / "openloop.raw")

    assert str(caught.value) == f"no raw file at {tmp_path / 'openloop.raw'}"


def test_command_prints_the_figures(ngspice, monkeypatch, capsys):
    path = raw_file(ngspice, ONE_POLE.format(analysis=SWEEP, vectors="gain"))
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))

    assert openloop.main([]) == 0
    printed = capsys.readouterr()
    names = [line.split(" = ")[0] for line in printed.out.splitlines()]
    assert names == ["gbw_mhz", "pm_deg", "dc_gain_db", "gain_13mhz_db"]
    assert printed.out.splitlines()[0] == f"gbw_mhz = {closed_form(FIRST)['gbw_mhz']:.6g}"
    assert printed.err == ""


@pytest.mark.parametrize("folder, message", [
    (None, "SIGNOFF_DIR is not set"),
    ("", "SIGNOFF_DIR is not set"),
    ("empty", "no raw file at"),
], ids=["unset", "blank", "no_raw_file"])
def test_command_fails(tmp_path, monkeypatch, capsys, folder, message):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / folder) if folder else "")

    assert openloop.main([]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"error: {message}")
    assert len(printed.err.splitlines()) == 1
