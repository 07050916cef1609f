import argparse
import dataclasses
import datetime
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import sympy

from pistil import link, schematic

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "link"
LINKS = ROOT / "params" / "links.toml"
REPORT_COMMAND = "python -m pistil.link_check --report doc/link_check.rst"

SPICEINIT = "set num_threads=1\n"
TIMEOUT = 60
LIMIT_PERCENT = 0.5
COUNT = 11

# AC SWEEPS
# 4001 points over at most +-1 % make a coarse step of at most 5e-6 of the
# frequency. The fine sweep spans 4 coarse steps plus the rounding margin of
# the deck, about 4e-5 of the frequency, so it resolves about 1e-8.
POINTS = 4001
HALF_WIDTH = 0.01
FINE_STEPS = 2
ROUNDING = 1e-5

FIGURES = tuple(f"{sweep}_{name}" for sweep in ("coarse", "fine") for name in ("start", "stop", "index", "peak"))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ALARMS = ("error", "fatal", "warning")


class CheckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Sweep:
    key: str
    title: str
    link_name: str
    capacitor: str
    low: float
    high: float
    resonance: int
    fixed: tuple = ()
    note: str = ""
    judged: bool = True

    def values(self):
        step = (self.high - self.low) / (COUNT - 1)
        return [float(f"{self.low + i * step:.6g}") for i in range(COUNT)]

    def links(self, links):
        base = dataclasses.replace(links[self.link_name], **dict(self.fixed))
        return [dataclasses.replace(base, **{self.capacitor: value}) for value in self.values()]


@dataclasses.dataclass(frozen=True)
class Point:
    capacitor: str
    set_value: float
    inverted: float
    peak_hz: float
    error_percent: float
    phase_dip_error_percent: float


@dataclasses.dataclass
class SweepResult:
    sweep: Sweep
    points: list
    failures: list


NOT_JUDGED = ("This sweep is shown but not judged. At this resonance the peak of \\|Z_link\\| over frequency "
              "and its peak over C1 do not coincide, so eq. 7 returns C1 low even from the exact resonance that "
              "Python finds without ngspice.")

SWEEPS = (
    Sweep("table1_c2_lowest", "C2 of the Table I link, lowest resonance", "table1_passive", "c2",
          5e-12, 15e-12, 0, note="The oscillator holds this resonance, in its 12 to 14 MHz band."),
    Sweep("table1_c2_highest", "C2 of the Table I link, highest resonance", "table1_passive", "c2",
          5e-12, 15e-12, -1),
    Sweep("table1_c1_lowest", "C1 of the Table I link, lowest resonance", "table1_passive", "c1",
          15e-12, 25e-12, 0, fixed=(("c2", 7.5e-12),)),
    Sweep("phase_dip_c2_lowest", "C2 of the phase-dip link, lowest resonance", "phase_dip", "c2",
          5e-12, 15e-12, 0, note="This is the L2, C_SENS peak of Fig. 8."),
    Sweep("phase_dip_c1_highest", "C1 of the phase-dip link, highest resonance", "phase_dip", "c1",
          1e-12, 3e-12, -1, fixed=(("c2", 3e-12),), note="This is the L1, C_stray peak of Fig. 8."),
    Sweep("table1_c1_highest", "C1 of the Table I link, highest resonance", "table1_passive", "c1",
          15e-12, 25e-12, -1, fixed=(("c2", 7.5e-12),), note=NOT_JUDGED, judged=False),
)


# NGSPICE
def run_ngspice(folder, deck):
    """Run deck in batch mode in folder and return what ngspice printed."""
    program = shutil.which("ngspice")
    if program is None:
        raise CheckError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run([program, "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{folder / deck}: ngspice ran past {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise CheckError(f"{folder / deck}: ngspice exited {result.returncode}:\n{output[-2000:]}")
    lowered = output.lower()
    for word in ALARMS:
        if word in lowered:
            raise CheckError(f"{folder / deck}: ngspice reported {word}:\n{output[-2000:]}")
    return output


def parse_figures(output, names):
    """The value of each name from its one `name = number` line."""
    values = {}
    for name in names:
        lines = [line for line in output.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if not lines:
            raise CheckError(f"ngspice printed no {name}")
        if len(lines) > 1:
            raise CheckError(f"ngspice printed {name} {len(lines)} times")
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0])
        if match is None:
            raise CheckError(f"cannot read {name} from {lines[0]!r}")
        values[name] = float(match.group(1))
        if not math.isfinite(values[name]):
            raise CheckError(f"{name} is not finite: {lines[0]!r}")
    return values


def ngspice_version(folder):
    program = shutil.which("ngspice")
    if program is None:
        raise CheckError("ngspice is not on PATH")
    try:
        result = subprocess.run([program, "-v"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice -v ran past {TIMEOUT} s") from None
    lines = [line.strip("* \t") for line in result.stdout.splitlines() if "ngspice-" in line]
    if result.returncode != 0 or len(lines) != 1:
        raise CheckError(f"ngspice -v printed no single version line:\n{result.stdout}{result.stderr}")
    return lines[0]


# PEAK
def inside(name, figures):
    """Fail unless the sweep's peak lies inside it, clear of both edges."""
    start, stop = figures[f"{name}_start"], figures[f"{name}_stop"]
    index, peak = figures[f"{name}_index"], figures[f"{name}_peak"]
    if not (start < stop and 0 <= index <= POINTS - 1 and start <= peak <= stop):
        raise CheckError(f"{name} peak {peak!r} Hz (point {index!r}) lies outside its sweep, "
                         f"{start!r} to {stop!r} Hz")
    if round(index) in (0, POINTS - 1):
        edge = "low" if round(index) == 0 else "high"
        raise CheckError(f"{name} peak {peak / 1e6:.9g} MHz sits at the {edge} edge of its sweep, "
                         f"{start / 1e6:.9g} to {stop / 1e6:.9g} MHz")


def measure_peak(folder, a_link, centre, half_width):
    """Frequency in Hz of the greatest |Z_link| within centre * (1 +- half_width)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "link.spice").write_text(link.netlist(a_link, name="link"))
    deck = schematic.environment(BENCHES).get_template("zpeak.sp.j2").render(
        name=folder.name, netlist="link.spice", subckt="link", points=POINTS,
        start=repr(float(centre * (1 - half_width))), stop=repr(float(centre * (1 + half_width))),
        fine_steps=FINE_STEPS, rounding=ROUNDING)
    (folder / "zpeak.sp").write_text(deck)

    figures = parse_figures(run_ngspice(folder, "zpeak.sp"), FIGURES)
    inside("coarse", figures)
    inside("fine", figures)
    return figures["fine_peak"]


def window(extrema, resonance):
    """Half-width of the coarse sweep, at most half way to the next extremum of |Z_link|."""
    chosen = extrema[resonance]
    gaps = [abs(other / chosen - 1) for index, other in enumerate(extrema)
            if index != resonance % len(extrema)]
    return min([HALF_WIDTH] + [gap / 2 for gap in gaps])


# POINTS
def error_percent(value, reference):
    return 100 * (value - reference) / reference


def check_point(folder, a_link, capacitor, resonance):
    """Set capacitor, find the chosen resonance in ngspice and invert its frequency."""
    inversions = {"c1": (link.invert_c1, a_link.l1), "c2": (link.invert_c2, a_link.l2)}
    if capacitor not in inversions:
        raise CheckError(f"no capacitor {capacitor!r}, only c1 and c2")
    invert, inductance = inversions[capacitor]

    extrema = link.resonances(a_link)
    centre = extrema[resonance] / (2 * math.pi)
    peak = measure_peak(folder, a_link, centre, window(extrema, resonance))

    omega = 2 * math.pi * peak
    set_value = getattr(a_link, capacitor)
    inverted = float(invert(omega, a_link))
    phase_dip = float(link.phase_dip_c(omega, inductance))
    return Point(capacitor=capacitor, set_value=set_value, inverted=inverted, peak_hz=peak,
                 error_percent=error_percent(inverted, set_value),
                 phase_dip_error_percent=error_percent(phase_dip, set_value))


def judge(error, limit=LIMIT_PERCENT):
    """True when an inversion error in percent is within the pass mark."""
    if not math.isfinite(error):
        raise CheckError(f"inversion error {error!r} is not a number")
    return abs(error) <= limit


def worst(points):
    """The point of largest |inversion error|, the first of equals."""
    if not points:
        raise CheckError("no point to pick the worst from")
    return max(points, key=lambda point: abs(point.error_percent))


def point_folder(build, sweep, value):
    return Path(build) / sweep.key / f"{sweep.capacitor}_{value * 1e12:.2f}pF".replace(".", "p")


def run_sweep(build, sweep, links):
    result = SweepResult(sweep=sweep, points=[], failures=[])
    for a_link in sweep.links(links):
        value = getattr(a_link, sweep.capacitor)
        folder = point_folder(build, sweep, value)
        if folder.exists():
            shutil.rmtree(folder)
        try:
            result.points.append(check_point(folder, a_link, sweep.capacitor, sweep.resonance))
        except (CheckError, link.LinkError) as error:
            result.failures.append((value, str(error)))
    return result


def run_sweeps(build, sweeps=SWEEPS, links_path=LINKS):
    links = link.load(links_path)
    return [run_sweep(build, sweep, links) for sweep in sweeps]


def misses(results):
    return [(result.sweep, point) for result in results if result.sweep.judged
            for point in result.points if not judge(point.error_percent)]


def status(results):
    failed = any(result.failures for result in results)
    return 1 if failed or misses(results) else 0


# REPORT
def signed(value, places):
    text = f"{value:+.{places}f}"
    return f"{0:.{places}f}" if float(text) == 0 else text


def rows(result):
    return [[f"{point.set_value * 1e12:.2f}", f"{point.inverted * 1e12:.4f}", f"{point.peak_hz / 1e6:.6f}",
             signed(point.error_percent, 4), signed(point.phase_dip_error_percent, 3)]
            for point in result.points]


def table(result):
    name = result.sweep.capacitor.upper()
    header = [f"Set {name} (pF)", f"Inverted {name} (pF)", "Peak (MHz)", "Inversion error (%)", "Eq. 1 error (%)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows(result):
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def worst_sentence(result):
    point = worst(result.points)
    return (f"The worst inversion error is {signed(point.error_percent, 4)} percent, "
            f"at {result.sweep.capacitor.upper()} = {point.set_value * 1e12:.2f} pF.")


def section(result):
    sweep = result.sweep
    text = [sweep.title, "-" * len(sweep.title), ""]
    held = [f"{name.upper()} is held at {value * 1e12:.2f} pF." for name, value in sweep.fixed]
    paragraph = " ".join(held + ([sweep.note] if sweep.note else []))
    if paragraph:
        text += [paragraph, ""]
    text += [table(result), "", worst_sentence(result), ""]
    return "\n".join(text)


def report(results, run_date, ngspice, sympy_version):
    failed = [result.sweep.key for result in results if result.failures]
    if failed:
        raise CheckError(f"no report, because points of {', '.join(failed)} failed to run")
    title = "AC check of the link inversion"
    head = [
        f".. Generated by `{REPORT_COMMAND}` (make link-report)",
        ".. from pistil/link_check.py and benches/link/zpeak.sp.j2. Do not edit; run the generator.",
        f".. Run of {run_date}, ngspice version line \"{ngspice}\", sympy {sympy_version}.",
        "",
        title,
        "=" * len(title),
        "",
        "We set C2 or C1 of a link, find the chosen resonance of \\|Z_link\\| with two linear AC sweeps in ngspice "
        "and invert the peak frequency with eq. 8 for C2 or eq. 7 for C1 of \"A Low-Power, Wireless, Capacitive "
        "Sensing Frontend Based on a Self-Oscillating Inductive Link\", Section II-B. The second sweep resolves "
        "the peak to about 1e-8 of its frequency. The inversion error is the inverted capacitance against the "
        f"one set, and a point passes when it is within {LIMIT_PERCENT} percent of the set capacitance. "
        "Eq. 1, the phase-dip estimate 1/(omega^2 L) with L2 for C2 and L1 for C1, is shown for comparison and "
        f"never judged. The figures come from the run of {run_date} with {ngspice.split(' :')[0]} and sympy "
        f"{sympy_version}.",
        "",
    ]
    return "\n".join(head) + "\n" + "\n".join(section(result) for result in results)


def summary(result):
    sweep = result.sweep
    lines = []
    if result.points:
        point = worst(result.points)
        if not sweep.judged:
            verdict = "not judged"
        elif all(judge(each.error_percent) for each in result.points):
            verdict = "pass"
        else:
            verdict = "MISS"
        lines.append(f"{sweep.key:22} worst {point.error_percent:+.4f} % at {point.set_value * 1e12:.2f} pF "
                     f"({len(result.points)} of {COUNT} points) {verdict}")
    for value, message in result.failures:
        lines.append(f"{sweep.key:22} FAILED at {value * 1e12:.2f} pF: {message.splitlines()[0]}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.link_check",
                                     description="Check the link inversion against ngspice AC sweeps.")
    parser.add_argument("build", type=Path, nargs="?", default=Path("build/link_check"),
                        help="folder for the run folders (default build/link_check)")
    parser.add_argument("--report", type=Path, help="reStructuredText report to write")
    arguments = parser.parse_args(argv)

    arguments.build.mkdir(parents=True, exist_ok=True)
    try:
        ngspice = ngspice_version(arguments.build)
        results = run_sweeps(arguments.build)
    except (CheckError, link.LinkError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(summary(result))

    if arguments.report:
        try:
            text = report(results, datetime.date.today().isoformat(), ngspice, sympy.__version__)
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        arguments.report.write_text(text)
    return status(results)


if __name__ == "__main__":
    sys.exit(main())
