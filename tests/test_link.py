import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy
import pytest
import sympy

from pistil import derive_link, link, link_forms

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "link_params"
LINKS = link.load(ROOT / "params" / "links.toml")
TABLE1 = LINKS["table1_passive"]
PHASE_DIP = LINKS["phase_dip"]
SYMMETRIC = LINKS["symmetric"]
TWO_PI = 2 * math.pi

# pytest.approx adds an absolute tolerance of 1e-12 by default, which is
# larger than a capacitance in farads, so every comparison here sets abs=0.


def mhz(omega):
    return numpy.asarray(omega) / TWO_PI / 1e6


def uncoupled_peak(inductance, resistance, capacitance):
    """Exact |Z| peak of R + sL in parallel with C, from d|Z|^2/d(omega^2) = 0."""
    l, r, c = inductance, resistance, capacitance
    return math.sqrt((math.sqrt(l * l + 2 * r * r * l * c) - r * r * c) / (l * l * c))


# PRINTED FORMS
# Eq. 7 and eq. 8 as printed in Section II-B, typed from the paper.
def printed_eq7(w, l1, l2, r1, r2, m, c2):
    numerator = ((c2**2 * l1 * l2**2 - c2**2 * l2 * m**2) * w**4
                 + (c2**2 * l1 * r2**2 - 2 * c2 * l1 * l2 + c2 * m**2) * w**2 + l1)
    denominator = ((c2**2 * l1**2 * l2**2 - 2 * c2**2 * l1 * l2 * m**2 + c2**2 * m**4) * w**6
                   + (c2**2 * l2**2 * r1**2 + 2 * c2**2 * m**2 * r1 * r2 + c2**2 * l1**2 * r2**2
                      - 2 * c2 * l1**2 * l2 + 2 * c2 * l1 * m**2) * w**4
                   + (c2**2 * r1**2 * r2**2 - 2 * c2 * l2 * r1**2 + l1**2) * w**2 + r1**2)
    return numerator / denominator


def printed_eq8(w, l1, l2, r1, r2, m, c1):
    a = (2 * (c1 * l1**2 * l2 - c1 * l1 * m**2) * w**4
         - (2 * c1 * l2 * r1**2 + 4 * c1 * l1 * r1 * r2 + 2 * l1 * l2 - m**2) * w**2 + 2 * r1 * r2)
    b = (4 * (c1**2 * m**4 * r1**2 + 2 * c1**2 * l1**2 * m**2 * r1 * r2 + c1**2 * l1**4 * r2**2) * w**6
         + (m**4 + 8 * (c1**2 * l1**2 * r1**2 - c1 * l1**3) * r2**2
            + 8 * (c1**2 * m**2 * r1**3 - c1 * l1 * m**2 * r1) * r2) * w**4
         + 4 * r1**2 * r2**2
         + 4 * (m**2 * r1 * r2 + (c1**2 * r1**4 - 2 * c1 * l1 * r1**2 + l1**2) * r2**2) * w**2)
    c = 2 * ((c1 * l1**2 * l2**2 - 2 * c1 * l1 * l2 * m**2 + c1 * m**4) * w**6
             - (c1 * l2**2 * r1**2 + c1 * l1**2 * r2**2 + l1 * l2**2 - l2 * m**2
                + 2 * (2 * c1 * l1 * l2 - c1 * m**2) * r1 * r2) * w**4
             + (2 * l2 * r1 * r2 + (c1 * r1**2 + l1) * r2**2) * w**2)
    return (a + math.sqrt(b)) / c


def sides(a_link):
    return a_link.l1, a_link.l2, a_link.r1, a_link.r2, a_link.m


# Fixed points: each link at each of its resonances, and off them
POINTS = [(name, index) for name in LINKS for index in range(3)]


@pytest.mark.parametrize("name, index", POINTS, ids=[f"{n}-{i}" for n, i in POINTS])
def test_derived_eq7_is_printed_eq7(name, index):
    a_link = LINKS[name]
    omega = link.resonances(a_link)[index] * 1.01
    assert link.invert_c1(omega, a_link) == pytest.approx(
        printed_eq7(omega, *sides(a_link), a_link.c2), rel=1e-10, abs=0)


@pytest.mark.parametrize("name, index", POINTS, ids=[f"{n}-{i}" for n, i in POINTS])
def test_derived_eq8_is_printed_eq8(name, index):
    a_link = LINKS[name]
    omega = link.resonances(a_link)[index]
    try:
        derived = float(link.invert_c2(omega, a_link))
    except link.LinkError:
        # Eq. 8 has no positive root at the link's own anti-resonance.
        assert index == 1
        assert printed_eq8(omega, *sides(a_link), a_link.c1) <= 0
        return
    assert derived == pytest.approx(printed_eq8(omega, *sides(a_link), a_link.c1), rel=1e-9, abs=0)


def test_generated_forms_match_generator():
    # The committed module against a fresh derivation, at points off every resonance
    values = dict(omega=TWO_PI * 13.1e6, l1=7.1e-6, l2=9.3e-6, r1=5.5, r2=3.25, m=1.7e-6, c1=17e-12, c2=8.5e-12)
    symbols = {name: sympy.Symbol(name, positive=True) for name in values}
    substitute = {symbols[name]: value for name, value in values.items()}
    substitute[derive_link.OMEGA] = values["omega"]
    arguments = {name: values[name] for name in ("l1", "l2", "r1", "r2", "m")}

    fresh = float(derive_link.c1_form().subs(substitute))
    assert link_forms.c1_stationary(values["omega"], **arguments, c2=values["c2"]) == pytest.approx(fresh, rel=1e-12, abs=0)

    fresh = [float(term.subs(substitute)) for term in derive_link.c2_quadratic()]
    committed = link_forms.c2_quadratic(values["omega"], **arguments, c1=values["c1"])
    assert committed == pytest.approx(fresh, rel=1e-12, abs=0)

    fresh = [float(term.subs(substitute)) for term in derive_link.omega_polynomial()]
    committed = link_forms.omega_polynomial(**arguments, c1=values["c1"], c2=values["c2"])
    assert committed == pytest.approx(fresh, rel=1e-12, abs=0)

    assert "python -m pistil.derive_link" in (ROOT / "pistil" / "link_forms.py").read_text().splitlines()[0]


# IMPEDANCE
def test_z_link_uncoupled_is_tank():
    a_link = dataclasses.replace(SYMMETRIC, m=0.0)
    omega = TWO_PI * numpy.array([1e6, 15e6, 40e6])
    branch = a_link.r1 + 1j * omega * a_link.l1
    tank = branch / (1 + 1j * omega * a_link.c1 * branch)
    assert link.z_link(omega, a_link) == pytest.approx(tank, rel=1e-12, abs=0)


def test_z_link_reflected_impedance():
    # A second route: solve the two mesh equations of Fig. 3 for the primary current.
    omega = TWO_PI * 16e6
    s = 1j * omega
    mesh = numpy.array([[TABLE1.r1 + s * TABLE1.l1, -s * TABLE1.m],
                        [-s * TABLE1.m, TABLE1.r2 + s * TABLE1.l2 + 1 / (s * TABLE1.c2)]])
    currents = numpy.linalg.solve(mesh, [1.0, 0.0])
    primary = 1 / currents[0]
    expected = 1 / (1 / primary + s * TABLE1.c1)
    assert complex(link.z_link(omega, TABLE1)) == pytest.approx(expected, rel=1e-12, abs=0)


def test_z_link_slope_against_difference():
    omega = TWO_PI * numpy.array([12e6, 13.4e6, 22e6])
    step = omega * 1e-6
    difference = (link.z_link(omega + step, TABLE1) - link.z_link(omega - step, TABLE1)) / (2 * step)
    assert link.z_link_slope(omega, TABLE1) == pytest.approx(difference, rel=1e-6, abs=0)


@pytest.mark.parametrize("omega", [0.0, -1.0, math.nan, math.inf, "13meg", [], [1e8, 0.0]])
def test_bad_omega(omega):
    with pytest.raises(link.LinkError, match="omega"):
        link.z_link(omega, TABLE1)


# RESONANCES
def test_uncoupled_link_against_hand():
    a_link = dataclasses.replace(SYMMETRIC, m=0.0)
    found = link.resonances(a_link)
    assert len(found) == 1
    assert found[0] == pytest.approx(uncoupled_peak(a_link.l1, a_link.r1, a_link.c1), rel=1e-10, abs=0)
    assert mhz(found[0]) == pytest.approx(1 / (TWO_PI * math.sqrt(a_link.l1 * a_link.c1)) / 1e6, rel=1e-6, abs=0)


def test_symmetric_link_of_fig4():
    found = link.resonances(SYMMETRIC)
    assert len(found) == 3
    assert mhz(found[2]) == pytest.approx(16.78, abs=0.005)
    assert mhz(found[0]) < mhz(found[1]) < mhz(found[2])


@pytest.mark.parametrize("name", list(LINKS))
def test_resonances_are_maxima_around_a_minimum(name):
    a_link = LINKS[name]
    found = link.resonances(a_link)
    near = numpy.abs(link.z_link(numpy.outer(found, [1 - 1e-4, 1, 1 + 1e-4]), a_link))
    assert numpy.all(near[[0, 2], 1] > near[[0, 2]][:, [0, 2]].max(axis=1))
    assert near[1, 1] < near[1, [0, 2]].min()


@pytest.mark.parametrize("name", list(LINKS))
def test_resonances_against_grid(name):
    # A second route: local maxima and minima of |Z| on a dense logarithmic grid
    a_link = LINKS[name]
    omega = TWO_PI * numpy.geomspace(1e6, 100e6, 400001)
    magnitude = numpy.abs(link.z_link(omega, a_link))
    inner = magnitude[1:-1]
    extrema = omega[1:-1][((inner > magnitude[:-2]) & (inner > magnitude[2:]))
                          | ((inner < magnitude[:-2]) & (inner < magnitude[2:]))]
    assert link.resonances(a_link) == pytest.approx(extrema, rel=2e-5, abs=0)


def test_tallest_peak_either_side():
    # Table I's lower resonance is the taller, the phase-dip link's upper one.
    for a_link, taller in ((TABLE1, 0), (PHASE_DIP, 2)):
        found = link.resonances(a_link)
        heights = numpy.abs(link.z_link(found, a_link))
        assert numpy.argmax(heights) == taller
        assert len(found) == 3 and heights[1] < heights[[0, 2]].min()


@pytest.mark.parametrize("k, count", [(0.001, 1), (0.01, 3)])
def test_coupling_sets_root_count(k, count):
    # k_crit = 1/sqrt(Q1 Q2) (eq. 4a) is 0.0030 here, with Q = omega0 L / R.
    a_link = link.Link.from_k(SYMMETRIC.l1, SYMMETRIC.l2, SYMMETRIC.r1, SYMMETRIC.r2, k, SYMMETRIC.c1, SYMMETRIC.c2)
    quality = 1 / math.sqrt(a_link.l1 * a_link.c1) * a_link.l1 / a_link.r1
    assert 1 / quality == pytest.approx(0.0030, abs=1e-4)
    assert len(link.resonances(a_link)) == count


# INVERSION
TOLERANCES = {"table1_passive": 2e-3, "phase_dip": 1e-5, "symmetric": 5e-4}
PHASE_DIP_UPPER = pytest.mark.xfail(strict=True, reason=(
    "listed miss: eq. 8 at the phase-dip link's upper resonance returns C2 0.13 percent high, "
    "because that resonance moves by under 10 kHz for C2 from 5 to 15 pF (Section II-C)"))
OWN_C2 = [pytest.param(name, index, id=f"{name}-{index}",
                       marks=PHASE_DIP_UPPER if (name, index) == ("phase_dip", 2) else ())
          for name in LINKS for index in (0, 2)]


@pytest.mark.parametrize("name, index", OWN_C2)
def test_c2_of_own_resonance(name, index):
    a_link = LINKS[name]
    omega = link.resonances(a_link)[index]
    assert link.invert_c2(omega, a_link) == pytest.approx(a_link.c2, rel=TOLERANCES[name], abs=0)


@pytest.mark.parametrize("name", list(LINKS))
def test_c1_of_own_resonance(name):
    # C1 sets the upper resonance of the phase-dip link and the lower one of the others
    a_link = LINKS[name]
    omega = link.resonances(a_link)[2 if name == "phase_dip" else 0]
    assert link.invert_c1(omega, a_link) == pytest.approx(a_link.c1, rel=TOLERANCES[name], abs=0)


def test_phase_dip_inversions_and_swaps():
    lower, _, upper = link.resonances(PHASE_DIP)
    assert link.invert_c2(lower, PHASE_DIP) == pytest.approx(3e-12, rel=1e-5, abs=0)
    assert link.invert_c1(upper, PHASE_DIP) == pytest.approx(1.5e-12, rel=1e-5, abs=0)

    # Eq. 7 asked for C2 with C1 and C2 exchanged, and eq. 8 fed C2 in place of C1
    table1_lower = link.resonances(TABLE1)[0]
    swapped_roles = link_forms.c1_stationary(lower, *sides(PHASE_DIP), PHASE_DIP.c1)
    table1_roles = link_forms.c1_stationary(table1_lower, *sides(TABLE1), TABLE1.c1)
    swapped_known = link.invert_c2(table1_lower, dataclasses.replace(TABLE1, c1=TABLE1.c2))

    assert swapped_roles / PHASE_DIP.c2 - 1 > 1.0              # gross on the phase-dip link
    assert abs(table1_roles / TABLE1.c2 - 1) < 0.05            # but near the limit on Table I
    assert swapped_known / TABLE1.c2 - 1 > 1.0                 # the other swap is gross on Table I


@pytest.mark.parametrize("index, resonance_root", [(0, "smaller"), (2, "larger")])
def test_c2_root_is_the_maximum_in_both_orders(index, resonance_root):
    # At Fig. 4's lower resonance the resonance root of the quadratic is the
    # smaller one, at the upper resonance the larger one.
    omega = link.resonances(SYMMETRIC)[index]
    a, b, c = link_forms.c2_quadratic(omega, *sides(SYMMETRIC), SYMMETRIC.c1)
    roots = sorted(numpy.roots([a, b, c]).real)
    chosen = float(link.invert_c2(omega, SYMMETRIC))
    assert chosen == pytest.approx(roots[0] if resonance_root == "smaller" else roots[1], rel=1e-10, abs=0)

    def height(c2):
        return abs(complex(link.z_link(omega, dataclasses.replace(SYMMETRIC, c2=c2))))

    for root, kind in ((chosen, "maximum"), (roots[1] if resonance_root == "smaller" else roots[0], "minimum")):
        if root <= 0:
            continue
        around = (height(root * (1 - 1e-4)), height(root * (1 + 1e-4)))
        if kind == "maximum":
            assert height(root) > max(around)
        else:
            assert height(root) < min(around)


def test_c2_is_stationary_in_c2():
    omega = TWO_PI * 13.2e6
    c2 = float(link.invert_c2(omega, TABLE1))

    def height(value):
        return abs(complex(link.z_link(omega, dataclasses.replace(TABLE1, c2=value))))

    step = c2 * 1e-5
    assert abs(height(c2 + step) - height(c2 - step)) < 1e-6 * height(c2)


def test_c1_against_admittance():
    # A second route: C1 = -Im(Y_a)/omega, with Y_a the primary branch admittance
    omega = TWO_PI * numpy.array([12.5e6, 13.0e6, 13.9e6])
    secondary = 1j * omega * TABLE1.l2 + 1 / (1j * omega * TABLE1.c2) + TABLE1.r2
    branch = 1 / (1j * omega * TABLE1.l1 + TABLE1.r1 + (omega * TABLE1.m) ** 2 / secondary)
    assert link.invert_c1(omega, TABLE1) == pytest.approx(-branch.imag / omega, rel=1e-10, abs=0)


@pytest.mark.parametrize("invert", [link.invert_c1, link.invert_c2], ids=["c1", "c2"])
def test_no_solution_near_anti_resonance(invert):
    # Fig. 4's link has no resonating capacitance from about 15.92 to 15.99 MHz.
    with pytest.raises(link.LinkError, match="no positive C"):
        invert(TWO_PI * 15.95e6, SYMMETRIC)
    with pytest.raises(link.LinkError, match="1 of 3 frequencies"):
        invert(TWO_PI * numpy.array([15.0e6, 15.95e6, 16.8e6]), SYMMETRIC)
    assert numpy.all(invert(TWO_PI * numpy.array([15.0e6, 16.8e6]), SYMMETRIC) > 0)


def test_c2_of_uncoupled_link():
    with pytest.raises(link.LinkError, match="uncoupled"):
        link.invert_c2(TWO_PI * 13e6, dataclasses.replace(TABLE1, m=0.0))


def test_phase_dip_form():
    assert link.phase_dip_c(TWO_PI * 9.188815e6, 100e-6) == pytest.approx(3e-12, rel=1e-5, abs=0)
    for bad in (0, -1e-6, "100u", True):
        with pytest.raises(link.LinkError, match="inductance"):
            link.phase_dip_c(TWO_PI * 9e6, bad)


# VALUES AND FILES
def test_table1_values():
    assert TABLE1.k == pytest.approx(0.217, abs=0)
    assert (TABLE1.l1, TABLE1.r1, TABLE1.c1, TABLE1.c2) == (7.34e-6, 6.0, 18.7e-12, 7.5e-12)
    assert PHASE_DIP.k == pytest.approx(0.1, rel=1e-4, abs=0)


GOOD = dict(l1=7.34e-6, l2=7.34e-6, r1=6.0, r2=6.0, m=1.6e-6, c1=18.7e-12, c2=7.5e-12)
BAD_VALUES = [
    ("l1", 0.0, "positive"), ("l2", -7e-6, "positive"), ("c2", 0.0, "positive"),
    ("r1", -1.0, "negative"), ("m", -1e-6, "negative"), ("m", 7.34e-6, "coupling"),
    ("c1", "18.7p", "number"), ("r2", None, "number"), ("l1", True, "number"), ("c2", math.nan, "finite"),
]


@pytest.mark.parametrize("field, value, message", BAD_VALUES, ids=[f"{f}={v!r}" for f, v, _ in BAD_VALUES])
def test_bad_value(field, value, message):
    with pytest.raises(link.LinkError, match=message):
        link.Link(**{**GOOD, field: value})


@pytest.mark.parametrize("k", [-0.01, "0.2", math.nan, True])
def test_bad_k(k):
    with pytest.raises(link.LinkError, match="k must be"):
        link.Link.from_k(7.34e-6, 7.34e-6, 6.0, 6.0, k, 18.7e-12, 7.5e-12)


def test_k_just_below_one():
    assert link.Link.from_k(7.34e-6, 7.34e-6, 6.0, 6.0, 1 - 1e-9, 18.7e-12, 7.5e-12).k < 1
    with pytest.raises(link.LinkError, match="coupling"):
        link.Link.from_k(7.34e-6, 7.34e-6, 6.0, 6.0, 1.0, 18.7e-12, 7.5e-12)


def test_good_value_and_coupling_just_below_one():
    a_link = link.Link(**{**GOOD, "m": 7.34e-6 * (1 - 1e-9)})
    assert a_link.k < 1


@pytest.mark.parametrize("case, message", [
    ("missing_c2.toml", "missing c2"),
    ("both_couplings.toml", "exactly one of m and k"),
    ("unknown_field.toml", "unknown field"),
    ("zero_inductance.toml", "l2 must be positive"),
    ("text_value.toml", "must be a number"),
    ("garbled.toml", "not TOML"),
    ("empty.toml", "holds no link"),
    ("no_such_file.toml", "no such file"),
])
def test_bad_file(case, message):
    with pytest.raises(link.LinkError, match=message):
        link.load(CASES / case)


# NETLIST
def test_netlist_values():
    text = link.netlist(TABLE1)
    assert ".subckt link p n" in text
    assert "k12 l1 l2 0.217" in text
    assert "c2 secondary_top 0 7.5e-12" in text
    assert ".ends link" in text


def test_netlist_expression_and_unknown():
    text = link.netlist(TABLE1, name="tank_link", c1="{c1}", c2="{c2}")
    assert "c1 p n {c1}" in text and "c2 secondary_top 0 {c2}" in text
    with pytest.raises(link.LinkError, match="no link value"):
        link.netlist(TABLE1, cx="1p")


# BENCHMARK
def benchmark():
    specification = importlib.util.spec_from_file_location("benchmark", ROOT / "benches" / "link" / "benchmark.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_benchmark_agrees_on_few_frequencies(capsys):
    assert benchmark().main(["--count", "50"]) == 0
    printed = capsys.readouterr().out
    assert "frequencies = 50" in printed and "ratio = " in printed


def test_benchmark_slope_changes_sign_at_inversion():
    module = benchmark()
    omega = TWO_PI * 13.2e6
    c2 = float(link.invert_c2(omega, TABLE1))
    assert module.slope_in_c2(c2 * 0.999, omega, TABLE1) > 0 > module.slope_in_c2(c2 * 1.001, omega, TABLE1)


def test_benchmark_needs_a_count():
    with pytest.raises(SystemExit):
        benchmark().main(["--count", "0"])
