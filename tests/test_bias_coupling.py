import os
from pathlib import Path

import pytest

from pistil import block, cmfb_loop, link, params

ROOT = Path(__file__).resolve().parent.parent
PRIMITIVES = params.load(ROOT / "params" / "primitives.toml")
DESIGN = block.load(ROOT / "params" / "oscillator_core.toml", PRIMITIVES)
LINKS = link.load(ROOT / "params" / "links.toml")
LIMITS = ROOT / "signoff" / "oscillator_core.limits.toml"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
LEAST_MARGIN_DEG = 55    # cmfb_phase_margin_loaded
CORNER = "fast"
GROUND = "5p"            # on both tank nodes, the loaded margin's worst case
COUPLING = "2f"          # from each tank node to a1_bias (design review R13)
LARGE_COUPLING = "10f"
GREATEST_GAIN_13MHZ_DB = -20    # cmfb_gain_13mhz


# DECK
def corner_header(folder, name):
    """Models, temperature and supply of a corner of the limits file, from the kit's own files."""
    corners = [row for row in params.read_toml(LIMITS).get("corner", []) if row.get("name") == name]
    assert len(corners) == 1, f"{LIMITS}: expected one corner named {name}, found {len(corners)}"
    corner = corners[0]
    process, res, cap = corner["process"], corner.get("res", "typical"), corner.get("cap", "typical")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"

    # The kit names a typical resistor or capacitor "nom" in its parameter files
    nominal = {"typical": "nom"}
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{nominal.get(res, res)}.spice",
             f"continuous/parameters_cap_{nominal.get(cap, cap)}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    missing = [path for path in files if not (kit / path).is_file()]
    assert not missing, f"kit files missing under {kit}: {missing}"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit / path}" for path in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
              f".param cground_p={GROUND} cground_n={GROUND}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def planted(text, coupling):
    """The block with a capacitor of the given value from each tank node to a1_bias."""
    end = f".ends {DESIGN.name}\n"
    assert text.count(end) == 1
    lines = [f"Cplant_p tank_p a1_bias {coupling}", f"Cplant_n tank_n a1_bias {coupling}"] if coupling else []
    return text.replace(end, "".join(line + "\n" for line in lines) + end)


def margin(folder, text):
    folder.mkdir(parents=True)
    header = corner_header(folder, CORNER)
    fingers = DESIGN.parts["a1_pair"].fingers
    spliced = cmfb_loop.splice(text, DESIGN.name, "vcm_ref", "pgate", fingers, {NFET})
    netlist = folder / "cell.spice"
    netlist.write_text(spliced.text)
    deck = cmfb_loop.deck(DESIGN.name, spliced.ports, header, netlist, LINKS[DESIGN.link], DESIGN, "pgate")
    return cmfb_loop.margins(*cmfb_loop.simulate(deck, folder))


# READINGS
@pytest.fixture(scope="module")
def readings(kit_library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_coupling")
    text = block.render(DESIGN, PRIMITIVES)
    result = {
        "none": margin(folder / "none", planted(text, "")),
        "planted": margin(folder / "planted", planted(text, COUPLING)),
        "large": margin(folder / "large", planted(text, LARGE_COUPLING)),
    }
    for name, reading in result.items():
        print(f"{CORNER}, {GROUND} on both tank nodes, coupling {name}: pm_deg = {reading.pm_deg:.2f}, "
              f"ugf_khz = {reading.ugf_hz / 1e3:.2f}, gain_13mhz_db = {reading.gain_top_db:.2f}")
    return result


def test_planted_coupling_keeps_the_loaded_margin(readings):
    reading = readings["planted"]

    assert reading.pm_deg >= LEAST_MARGIN_DEG, (
        f"{COUPLING} from each tank node to a1_bias leaves {reading.pm_deg:.2f} degrees at {CORNER} with "
        f"{GROUND} on both tank nodes, under {LEAST_MARGIN_DEG}")
    assert reading.gain_top_db <= GREATEST_GAIN_13MHZ_DB


def test_plant_reaches_a1_bias(readings):
    # The margin must fall with the coupling, or the plant missed a1_bias.
    assert readings["planted"].pm_deg < readings["none"].pm_deg - 1
    assert readings["large"].pm_deg < readings["planted"].pm_deg - 1


def test_planted_text():
    text = block.render(DESIGN, PRIMITIVES)
    body = planted(text, COUPLING).split(f".ends {DESIGN.name}")[0]

    assert "Cplant_p tank_p a1_bias 2f" in body and "Cplant_n tank_n a1_bias 2f" in body
    assert planted(text, "") == text


def test_missing_corner_is_refused(tmp_path):
    with pytest.raises(AssertionError, match="expected one corner named nowhere"):
        corner_header(tmp_path, "nowhere")
