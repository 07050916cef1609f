import dataclasses
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from pistil import link, link_check

CASES = Path(__file__).parent / "cases" / "link"
REPORT = Path(__file__).resolve().parent.parent / "doc" / "link_check.rst"
LINKS = link.load(link_check.LINKS)

# The fine sweep resolves about 1e-8 of the frequency. 1e-7 is well inside
# a factor of 2 or a swapped L and C, both of which move the peak by tens of
# percent.
FREQUENCY_TOLERANCE = 1e-7


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return link_check.run_sweeps(tmp_path_factory.mktemp("link_check"))


def result_of(results, key):
    return next(result for result in results if result.sweep.key == key)


def point_of(results, key, value):
    result = result_of(results, key)
    for set_value, message in result.failures:
        if set_value == value:
            pytest.fail(f"{key} at {value * 1e12:.2f} pF failed to run: {message}")
    found = [point for point in result.points if point.set_value == value]
    assert len(found) == 1, f"{key} holds {len(found)} points at {value * 1e12:.2f} pF"
    return found[0]


def every_point(judged):
    return [pytest.param(sweep.key, value, id=f"{sweep.key}-{value * 1e12:.2f}pF")
            for sweep in link_check.SWEEPS if sweep.judged == judged for value in sweep.values()]


def fake_point(error):
    return link_check.Point(capacitor="c2", set_value=1e-11, inverted=1e-11 * (1 + error / 100), peak_hz=1.3e7,
                            error_percent=error, phase_dip_error_percent=0.0)


def fake_result(sweep_key, errors, failures=()):
    sweep = next(sweep for sweep in link_check.SWEEPS if sweep.key == sweep_key)
    return link_check.SweepResult(sweep=sweep, points=[fake_point(error) for error in errors],
                                  failures=list(failures))


# WHOLE CHECK
@pytest.mark.parametrize("key, value", every_point(judged=True))
def test_judged_point_within_pass_mark(results, key, value):
    point = point_of(results, key, value)
    assert link_check.judge(point.error_percent), (
        f"{key} at {value * 1e12:.2f} pF inverts to {point.inverted * 1e12:.4f} pF, "
        f"{point.error_percent:+.4f} percent")


@pytest.mark.parametrize("key, value", every_point(judged=True) + every_point(judged=False))
def test_point_agrees_with_python(results, key, value):
    sweep = next(sweep for sweep in link_check.SWEEPS if sweep.key == key)
    a_link = next(each for each in sweep.links(LINKS) if getattr(each, sweep.capacitor) == value)
    point = point_of(results, key, value)

    omega = link.resonances(a_link)[sweep.resonance]
    assert abs(2 * math.pi * point.peak_hz / omega - 1) < FREQUENCY_TOLERANCE
    invert = link.invert_c2 if sweep.capacitor == "c2" else link.invert_c1
    exact = link_check.error_percent(float(invert(omega, a_link)), value)
    assert point.error_percent == pytest.approx(exact, abs=1e-3)


def test_every_point_ran(results):
    assert [(result.sweep.key, result.failures) for result in results if result.failures] == []
    assert all(len(result.points) == link_check.COUNT for result in results)


def test_eq1_uses_the_swept_capacitor_inductance(results):
    # The phase-dip link has L2 = 10 L1, so taking the wrong coil is gross.
    for key, inductance in (("phase_dip_c2_lowest", 100e-6), ("phase_dip_c1_highest", 10e-6)):
        for point in result_of(results, key).points:
            omega = 2 * math.pi * point.peak_hz
            hand = 100 * (1 / (omega ** 2 * inductance) / point.set_value - 1)
            assert point.phase_dip_error_percent == pytest.approx(hand, rel=1e-9, abs=1e-9)


def test_report_holds_this_run(results):
    expected = "\n".join(link_check.section(result) for result in results)
    committed = REPORT.read_text()
    first_title = link_check.SWEEPS[0].title
    assert first_title in committed, f"{REPORT} has no section {first_title!r}"
    assert committed[committed.index(first_title):] == expected


# MEASURE
def uncoupled(c2=7.5e-12):
    return dataclasses.replace(LINKS["table1_passive"], m=0.0, c2=c2)


def hand_peak_hz(inductance, resistance, capacitance):
    """Exact peak of |Z| for R + sL in parallel with C."""
    l, r, c = inductance, resistance, capacitance
    return math.sqrt((math.sqrt(l ** 2 + 2 * r ** 2 * l * c) - r ** 2 * c) / (l ** 2 * c)) / (2 * math.pi)


def test_uncoupled_peak_matches_hand_value(tmp_path):
    a_link = uncoupled()
    assert "k12 l1 l2 0.0\n" in link.netlist(a_link)
    hand = hand_peak_hz(a_link.l1, a_link.r1, a_link.c1)

    # A centre off by 0.2 percent shows that the peak is found, not taken
    # from the window.
    peak = link_check.measure_peak(tmp_path / "uncoupled", a_link, hand * 1.002, 0.01)
    assert abs(peak / hand - 1) < FREQUENCY_TOLERANCE, f"{peak!r} Hz against {hand!r} Hz"

    # ngspice takes k = 0 without a warning, and C2 then leaves the peak alone.
    other = link_check.measure_peak(tmp_path / "other_c2", uncoupled(c2=15e-12), hand * 1.002, 0.01)
    assert other == peak


@pytest.mark.parametrize("offset, edge", [(1.03, "low"), (0.97, "high")])
def test_peak_at_window_edge_fails(tmp_path, offset, edge):
    a_link = uncoupled()
    hand = hand_peak_hz(a_link.l1, a_link.r1, a_link.c1)
    with pytest.raises(link_check.CheckError, match=f"coarse peak .* at the {edge} edge"):
        link_check.measure_peak(tmp_path, a_link, hand * offset, 0.01)


def figures(coarse_index=2000.0, fine_index=1943.0):
    return {"coarse_start": 7.0e6, "coarse_stop": 7.2e6, "coarse_index": coarse_index,
            "coarse_peak": 7.0e6 + coarse_index * 50.0,
            "fine_start": 7.1e6, "fine_stop": 7.1004e6, "fine_index": fine_index,
            "fine_peak": 7.1e6 + fine_index * 0.1}


@pytest.mark.parametrize("index", [1.0, 3999.0])
def test_peak_next_to_edge_passes(index):
    link_check.inside("coarse", figures(coarse_index=index))


@pytest.mark.parametrize("index, message", [(0.0, "low edge"), (4000.0, "high edge"), (0.4, "low edge"),
                                            (3999.6, "high edge"), (-1.0, "outside"), (4001.0, "outside")])
def test_peak_on_or_past_edge_fails(index, message):
    with pytest.raises(link_check.CheckError, match=message):
        link_check.inside("fine", figures(fine_index=index))


def fake_run(case):
    def run(folder, deck):
        return (CASES / case).read_text()
    return run


def test_fake_output_reads(tmp_path, monkeypatch):
    monkeypatch.setattr(link_check, "run_ngspice", fake_run("good.out"))
    peak = link_check.measure_peak(tmp_path, uncoupled(), 7.1e6, 0.01)
    assert peak == 7.116457435e6


@pytest.mark.parametrize("case, message", [
    ("missing.out", "printed no fine_peak"),
    ("duplicate.out", "printed fine_peak 2 times"),
    ("garbled.out", "cannot read fine_peak"),
    ("edge.out", "fine peak .* at the high edge"),
])
def test_bad_output_fails(tmp_path, monkeypatch, case, message):
    monkeypatch.setattr(link_check, "run_ngspice", fake_run(case))
    with pytest.raises(link_check.CheckError, match=message):
        link_check.measure_peak(tmp_path, uncoupled(), 7.1e6, 0.01)


def test_not_a_number_fails():
    with pytest.raises(link_check.CheckError, match="cannot read fine_peak"):
        link_check.parse_figures("fine_peak = nan\n", ["fine_peak"])


def copy_case(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / case)
    return case


def test_ngspice_error_fails(tmp_path):
    # ngspice exits 0 after this error, so only the text shows it.
    with pytest.raises(link_check.CheckError, match="reported error"):
        link_check.run_ngspice(tmp_path, copy_case(tmp_path, "error.sp"))


def test_silent_deck_fails(tmp_path):
    output = link_check.run_ngspice(tmp_path, copy_case(tmp_path, "silent.sp"))
    with pytest.raises(link_check.CheckError, match="printed no coarse_start"):
        link_check.parse_figures(output, link_check.FIGURES)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(link_check.shutil, "which", lambda name: None)
    with pytest.raises(link_check.CheckError, match="not on PATH"):
        link_check.run_ngspice(tmp_path, copy_case(tmp_path, "silent.sp"))


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    def exited(command, **options):
        return subprocess.CompletedProcess(command, 1, stdout=(CASES / "good.out").read_text(), stderr="")
    monkeypatch.setattr(link_check.subprocess, "run", exited)
    with pytest.raises(link_check.CheckError, match="exited 1"):
        link_check.run_ngspice(tmp_path, copy_case(tmp_path, "silent.sp"))


def test_time_out_fails(tmp_path, monkeypatch):
    def hung(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])
    monkeypatch.setattr(link_check.subprocess, "run", hung)
    with pytest.raises(link_check.CheckError, match="ran past"):
        link_check.run_ngspice(tmp_path, copy_case(tmp_path, "silent.sp"))


# WINDOW
@pytest.mark.parametrize("extrema", [[0.997, 1.0, 1.005], [0.995, 1.0, 1.003]])
def test_window_takes_nearer_neighbour(extrema):
    assert link_check.window(extrema, 1) == pytest.approx(0.0015)


def test_window_is_capped():
    assert link_check.window([0.5, 0.9, 1.0], -1) == link_check.HALF_WIDTH


# JUDGE
@pytest.mark.parametrize("error, passes", [(0.4999, True), (0.5, True), (0.5001, False),
                                           (-0.4999, True), (-0.5, True), (-0.5001, False)])
def test_pass_mark(error, passes):
    assert link_check.judge(error) is passes


def test_undecided_error_fails():
    with pytest.raises(link_check.CheckError):
        link_check.judge(math.nan)


def test_error_sign():
    assert link_check.error_percent(10.05, 10.0) == pytest.approx(0.5)
    assert link_check.error_percent(9.95, 10.0) == pytest.approx(-0.5)


@pytest.mark.parametrize("errors, expected", [([0.3, -0.4], -0.4), ([-0.4, 0.3], -0.4),
                                              ([0.4, -0.3], 0.4), ([-0.3, 0.4], 0.4)])
def test_worst_point(errors, expected):
    assert link_check.worst([fake_point(error) for error in errors]).error_percent == expected


def test_worst_of_nothing_fails():
    with pytest.raises(link_check.CheckError):
        link_check.worst([])


# STATUS
def test_judged_miss_fails():
    assert link_check.status([fake_result("table1_c2_lowest", [0.1, 0.5001])]) == 1
    assert link_check.status([fake_result("table1_c2_lowest", [0.5001, 0.1])]) == 1
    assert link_check.status([fake_result("table1_c2_lowest", [0.1, -0.4999])]) == 0


def test_unjudged_miss_passes():
    assert link_check.status([fake_result("table1_c1_highest", [-12.6])]) == 0


def test_failed_run_fails():
    failed = fake_result("table1_c2_lowest", [0.1], failures=[(6e-12, "ngspice reported error")])
    assert link_check.status([failed]) == 1
    with pytest.raises(link_check.CheckError, match="failed to run"):
        link_check.report([failed], "today", "ngspice-45", "1.14.0")


def test_main_fails_on_miss(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(link_check, "ngspice_version", lambda folder: "ngspice-45 : test")
    monkeypatch.setattr(link_check, "run_sweeps", lambda build: [fake_result("table1_c2_lowest", [0.6])])
    assert link_check.main([str(tmp_path)]) == 1
    assert "MISS" in capsys.readouterr().out
