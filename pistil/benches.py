import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

from pistil import block, frequency, link, params, schematic

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# Band states come from the specification's own row, so the bench never holds
# a typed copy of them.
BAND_ROW = "frequency_band"

# Start-up reads its final amplitude only once the common mode is inside this row
SETTLED_ROW = "common_mode"

# Loss conductance search: a 1 kHz grid round the band
SWEEP = (10e6, 16e6, 6001)
FREQUENCIES = (12e6, 13e6, 14e6)

# Supplies of the pushing runs: low, nominal, high
SUPPLIES = (3.0, 3.3, 3.6)

# Kick and transient of the oscillation bench, which the proof shares. The
# run ends 100 cycles after the slowest start-up, 10.4 us after extraction,
# with room to spare (doc/oscillator_core.rst, Extraction).
KICK = {"kick_current": "10u", "kick_width": "50n", "kick_delay": "100n"}
TRANSIENT = {"step": "1n", "max_step": "2n", "stop": "20u", "stop_seconds": 20e-6, "midway": "10u", "cycles": 100}

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "t": 1e12}


class BenchError(ValueError):
    pass


def spice_number(text):
    """A SPICE value such as '17.3p' or '1meg' as a float."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?\s*", str(text), re.IGNORECASE)
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2).lower()] if match.group(2) else value


def spec_row(limits_path, name):
    """The one [[spec]] row of the limits file with this name."""
    path = Path(limits_path)
    data = params.read_toml(path, BenchError, "limits file")
    spec = data.get("spec", [])
    if not isinstance(spec, list) or not all(isinstance(row, dict) for row in spec):
        raise BenchError(f"{path}: expected [[spec]] rows")
    rows = [row for row in spec if row.get("name") == name]
    if len(rows) != 1:
        raise BenchError(f"{path}: expected one row named {name}, found {len(rows)}")
    return rows[0]


def row_range(limits_path, name):
    """(min, max) of a row that sets both."""
    row = spec_row(limits_path, name)
    bounds = [row.get("min"), row.get("max")]
    if not all(isinstance(bound, (int, float)) and not isinstance(bound, bool) for bound in bounds):
        raise BenchError(f"{limits_path}: row {name} must set a numeric min and max, got {bounds}")
    if bounds[0] >= bounds[1]:
        raise BenchError(f"{limits_path}: row {name} has min {bounds[0]} not below max {bounds[1]}")
    return float(bounds[0]), float(bounds[1])


def band_states(limits_path):
    """(c1, c2) in farads of every band link state, from the specification's band row."""
    path = Path(limits_path)
    at = spec_row(path, BAND_ROW).get("at", {})
    if not isinstance(at, dict):
        raise BenchError(f"{path}: row {BAND_ROW} must set c1 and c2 in a table, got {at!r}")
    if set(at) != {"c1", "c2"}:
        raise BenchError(f"{path}: row {BAND_ROW} must set c1 and c2 alone, got {sorted(at)}")

    # A bare value is a single state, as signoff reads it.
    values = {}
    for key in ("c1", "c2"):
        items = at[key] if isinstance(at[key], list) else [at[key]]
        if not items:
            raise BenchError(f"{path}: row {BAND_ROW} gives no {key} value")
        values[key] = [spice_number(item) for item in items]
    return [(c1, c2) for c1 in values["c1"] for c2 in values["c2"]]


def device_current(instance, model):
    """ngspice's drain current of one kit transistor finger inside the cell."""
    return f"@m.xdut.{instance.lower()}.m{model}[id]"


# Fingers of each device group that the design note tabulates: role and pattern letter
GROUPS = {"load_p": ("loads", "O"), "load_n": ("loads", "Q"), "diode": ("loads", "R"),
          "a1_output": ("a1_pair", "B"), "a1_sense": ("a1_pair", "A"), "a1_tail": ("a1_tail", "A")}


def currents(design, groups=GROUPS):
    """Drain current expressions of each device group, finger by finger inside its primitive instance."""
    result = {}
    for group, (role, letter) in groups.items():
        part = design.parts[role]
        result[group] = [device_current(f"{block.instance(role)}.X{slot.name}", part.model)
                         for slot in schematic.slots(part) if slot.label == letter]
    return result


def render(design, links, limits_path):
    """Deck text of every bench of the block, keyed by file name."""
    renderers = {"oscillator_core": render_core, "readout_ota": render_ota}
    if design.name not in renderers:
        raise BenchError(f"no benches are known for block {design.name}")
    return renderers[design.name](design, links, limits_path)


def render_core(design, links, limits_path):
    """Deck text of every oscillator core bench, keyed by file name."""
    nominal = links[design.link]
    environment = schematic.environment(BENCHES / "oscillator_core")
    common = {"vcm_ref": design.vcm_ref, "ibias": design.ibias}

    states = []
    for index, (c1, c2) in enumerate(band_states(limits_path), start=1):
        name = f"link_state{index}"
        states.append({"name": name, "netlist": link.netlist(dataclasses.replace(nominal, c1=c1, c2=c2), name=name)})
    admittance = environment.get_template("admittance.sp.j2").render(
        common, states=states, sweep_start=SWEEP[0], sweep_stop=SWEEP[1], points=SWEEP[2],
        frequencies=FREQUENCIES, middle=1, first_plot="ac1")

    # The link with C1 and C2 from the row parameters, defaulting to its own values
    linked = dict(common, link=link.netlist(nominal, c1="{c1}", c2="{c2}"), c1=nominal.c1, c2=nominal.c2)
    run = dict(linked, **KICK, max_step=TRANSIENT["max_step"], cycles=TRANSIENT["cycles"])
    oscillation = environment.get_template("oscillation.sp.j2").render(run, **TRANSIENT)

    # Start-up kicks 100 ns after the end of its supply ramp.
    settled = row_range(limits_path, SETTLED_ROW)
    startup = environment.get_template("startup.sp.j2").render(
        run, ramp="1u", kick_delay="1.1u", stop="40u", stop_seconds=40e-6, midway="20u",
        settled_min_mv=settled[0], settled_max_mv=settled[1])

    runs = [{"name": frequency.supply_name(supply), "supply": supply} for supply in SUPPLIES]
    pushing = environment.get_template("pushing.sp.j2").render(
        run, runs=runs, nominal=SUPPLIES[1], raw_prefix=frequency.RAW_PREFIX, stop=TRANSIENT["stop"])

    operating_point = environment.get_template("operating_point.sp.j2").render(linked, currents=currents(design))
    return {"admittance.sp": admittance, "oscillation.sp": oscillation, "operating_point.sp": operating_point,
            "startup.sp": startup, "pushing.sp": pushing}


# READ-OUT OTA
LOAD = "0.5p"    # on each output

# Open-loop sweep, which the post script reads over its whole span
OPEN_LOOP = {"points": 100, "start": 1.0, "stop": 1e10}
OPEN_LOOP_DATA = "openloop.raw"

# The buffer under the tank's swing: each band edge at the least and the
# greatest amplitude. The last cycles are averaged after five of Rb Cf
# (0.2 us). A 2 ns step reads the common mode within 4 uV of a 0.2 ns step
# (doc/readout_ota.rst, Benches).
SWINGS = (1.0, 2.5)       # V peak differential
EDGES = (12e6, 14e6)
SETTLE = 1e-6
COMMON_MODE = {"cycles": 20, "step": "0.1n", "max_step": "2n"}

# Input load frequency, the middle of the band
LOAD_FREQUENCY = 13e6


# Device groups of the OTA whose currents the operating-point bench prints:
# role and pattern letter. A stack's lower level carries the current.
OTA_GROUPS = {"tail": ("bias", "O"), "fold": ("fold", "O"), "sink": ("sink_p", "G"), "trim": ("trim_p", "G"),
              "cmfb_diode": ("cmfb_diode", "A"), "a2_tail": ("a2_tail", "A")}


def render_ota(design, links, limits_path):
    """Deck text of every read-out OTA bench, keyed by file name."""
    environment = schematic.environment(BENCHES / "readout_ota")
    common = {"ibias": design.ibias, "vocm": design.vocm, "cload": LOAD}

    openloop = environment.get_template("openloop.sp.j2").render(common, data=OPEN_LOOP_DATA, **OPEN_LOOP)
    operating_point = environment.get_template("operating_point.sp.j2").render(
        common, currents=currents(design, OTA_GROUPS))

    cases = []
    for frequency in EDGES:
        for swing in SWINGS:
            stop = SETTLE + COMMON_MODE["cycles"] / frequency
            cases.append({"label": f"{frequency / 1e6:g}mhz_{swing:.1f}v", "frequency": f"{frequency:.6g}",
                          "swing": swing, "start": f"{SETTLE:.9g}", "stop": f"{stop:.9g}"})
    commonmode = environment.get_template("commonmode.sp.j2").render(common, cases=cases, **COMMON_MODE)

    input_load = environment.get_template("input_load.sp.j2").render(common, frequency=LOAD_FREQUENCY)
    return {"openloop.sp": openloop, "commonmode.sp": commonmode, "input_load.sp": input_load,
            "operating_point.sp": operating_point}


# COMMAND LINE
def design_arguments(parser):
    parser.add_argument("block", type=Path, help="block sizing (TOML)")
    parser.add_argument("primitives", type=Path, help="primitive parameter set (TOML)")
    parser.add_argument("links", type=Path, nargs="?", help="link values (TOML), for a block with a link")


def load_design(arguments):
    """Primitive set, block and links that design_arguments name, the block's own link among them.

    A block without a link gets an empty table of links and takes no file.
    """
    primitives = params.load(arguments.primitives)
    design = block.load(arguments.block, primitives)
    if not design.link:
        if arguments.links is not None:
            raise BenchError(f"{design.name} has no link, but {arguments.links} was given")
        return primitives, design, {}
    if arguments.links is None:
        raise BenchError(f"{design.name} runs with link {design.link!r}, but no link file was given")
    links = link.load(arguments.links)
    if design.link not in links:
        raise BenchError(f"{arguments.links}: no link named {design.link!r}")
    return primitives, design, links


def environment_value(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.benches", description="Render a block's benches.")
    design_arguments(parser)
    parser.add_argument("limits", type=Path, help="the block's limits file")
    parser.add_argument("outdir", type=Path, help="folder for the rendered decks")
    arguments = parser.parse_args(argv)
    try:
        _, design, links = load_design(arguments)
        decks = render(design, links, arguments.limits)
    except (params.ParameterError, link.LinkError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.outdir.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (arguments.outdir / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
