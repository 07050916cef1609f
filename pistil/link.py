import dataclasses
import math
import numbers
import tomllib
from pathlib import Path

import numpy
from scipy import optimize

from pistil import link_forms, schematic

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "link"
FIELDS = ("l1", "l2", "r1", "r2", "m", "c1", "c2")

# A root of the resonance polynomial counts as real when its imaginary part is
# this small against its size. Roots that merge near critical coupling are
# then settled by the sign change of d|Z|/domega.
REAL_ROOT = 1e-6
REFINE_TOLERANCE = 1e-13


class LinkError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Link:
    """Parallel-parallel link of Fig. 3 (SI units: H, ohm, F)."""

    l1: float
    l2: float
    r1: float
    r2: float
    m: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in FIELDS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise LinkError(f"{name} must be a number, not {value!r}")
            if not math.isfinite(value):
                raise LinkError(f"{name} must be finite, not {value!r}")
            object.__setattr__(self, name, float(value))
        for name in ("l1", "l2", "c1", "c2"):
            if getattr(self, name) <= 0:
                raise LinkError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("r1", "r2", "m"):
            if getattr(self, name) < 0:
                raise LinkError(f"{name} must not be negative, not {getattr(self, name)!r}")
        if self.m >= math.sqrt(self.l1 * self.l2):
            raise LinkError(f"m = {self.m!r} gives k = {self.k:.4g}; a coupling of 1 or more is not physical")

    @property
    def k(self):
        return self.m / math.sqrt(self.l1 * self.l2)

    @classmethod
    def from_k(cls, l1, l2, r1, r2, k, c1, c2):
        uncoupled = cls(l1=l1, l2=l2, r1=r1, r2=r2, m=0.0, c1=c1, c2=c2)
        if isinstance(k, bool) or not isinstance(k, numbers.Real) or not math.isfinite(k) or k < 0:
            raise LinkError(f"k must be a finite number of 0 or more, not {k!r}")
        return dataclasses.replace(uncoupled, m=k * math.sqrt(uncoupled.l1 * uncoupled.l2))

    @classmethod
    def from_mapping(cls, values, where="link"):
        """A link from a table holding l1, l2, r1, r2, c1, c2 and one of m or k."""
        if not isinstance(values, dict):
            raise LinkError(f"{where}: expected a table, not {values!r}")
        known = set(FIELDS) | {"k"}
        unknown = sorted(set(values) - known)
        if unknown:
            raise LinkError(f"{where}: unknown field {', '.join(unknown)}")
        coupling = [name for name in ("m", "k") if name in values]
        if len(coupling) != 1:
            raise LinkError(f"{where}: give exactly one of m and k")
        missing = [name for name in FIELDS if name != "m" and name not in values]
        if missing:
            raise LinkError(f"{where}: missing {', '.join(missing)}")
        try:
            if coupling == ["k"]:
                arguments = {name: values[name] for name in FIELDS if name != "m"}
                return cls.from_k(k=values["k"], **arguments)
            return cls(**{name: values[name] for name in FIELDS})
        except LinkError as error:
            raise LinkError(f"{where}: {error}") from None


def load(path):
    """Every link of a TOML file, keyed by table name."""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LinkError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LinkError(f"{path}: not TOML: {error}") from None
    if not document:
        raise LinkError(f"{path}: holds no link")
    return {name: Link.from_mapping(values, f"{path}: {name}") for name, values in document.items()}


# IMPEDANCE
def angular(omega):
    try:
        values = numpy.asarray(omega, dtype=float)
    except (TypeError, ValueError):
        raise LinkError(f"omega must be numeric, not {omega!r}") from None
    if values.size == 0:
        raise LinkError("omega is empty")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise LinkError("omega must be positive and finite")
    return values


def secondary_impedance(omega, link):
    return 1j * omega * link.l2 + 1 / (1j * omega * link.c2) + link.r2


def z_link(omega, link):
    """Impedance looking into the primary, eq. 2."""
    omega = angular(omega)
    primary = 1j * omega * link.l1 + link.r1 + (omega * link.m) ** 2 / secondary_impedance(omega, link)
    return 1 / (1 / primary + 1j * omega * link.c1)


def z_link_slope(omega, link):
    """dZ_link/domega, by the chain rule on eq. 2."""
    omega = angular(omega)
    secondary = secondary_impedance(omega, link)
    secondary_slope = 1j * link.l2 - 1 / (1j * omega ** 2 * link.c2)
    primary = 1j * omega * link.l1 + link.r1 + (omega * link.m) ** 2 / secondary
    primary_slope = (1j * link.l1 + 2 * omega * link.m ** 2 / secondary
                     - (omega * link.m) ** 2 * secondary_slope / secondary ** 2)
    admittance = 1 / primary + 1j * omega * link.c1
    admittance_slope = -primary_slope / primary ** 2 + 1j * link.c1
    return -admittance_slope / admittance ** 2


def magnitude_slope(omega, link):
    """d|Z_link|^2/domega."""
    return 2 * numpy.real(numpy.conj(z_link(omega, link)) * z_link_slope(omega, link))


# RESONANCES
def resonances(link):
    """Angular frequencies where d|Z_link|/domega = 0 (eq. 3), ascending.

    One for an undercoupled link, and resonance, anti-resonance, resonance for
    an overcoupled one.
    """
    # Scale x = omega^2 by the geometric mean of the two tank frequencies so
    # that the coefficients stay within a few decades of each other.
    scale = 1 / math.sqrt(link.l1 * link.c1 * link.l2 * link.c2)
    coefficients = numpy.array(link_forms.omega_polynomial(
        link.l1, link.l2, link.r1, link.r2, link.m, link.c1, link.c2), dtype=float)
    powers = numpy.arange(len(coefficients) - 1, -1, -1)
    scaled = coefficients * scale ** powers
    roots = numpy.roots(scaled / numpy.max(numpy.abs(scaled)))
    real = roots[(numpy.abs(roots.imag) <= REAL_ROOT * numpy.abs(roots)) & (roots.real > 0)].real
    candidates = numpy.sort(numpy.sqrt(real * scale))

    found = []
    for index, estimate in enumerate(candidates):
        low = math.sqrt(candidates[index - 1] * estimate) if index > 0 else estimate / 2
        high = math.sqrt(candidates[index + 1] * estimate) if index + 1 < len(candidates) else estimate * 2
        slope_low, slope_high = magnitude_slope([low, high], link)
        if slope_low * slope_high >= 0:
            continue
        found.append(optimize.brentq(lambda omega: float(magnitude_slope(omega, link)), low, high,
                                     xtol=REFINE_TOLERANCE * estimate, rtol=4 * numpy.finfo(float).eps))
    found = numpy.array(found)

    if len(found) not in (1, 3):
        raise LinkError(f"found {len(found)} extrema of |Z_link|, not 1 or 3")
    # Resonances are maxima, so |Z_link| rises just below the first.
    if magnitude_slope(found[0] * (1 - 1e-6), link) <= 0:
        raise LinkError("the lowest extremum of |Z_link| is not a resonance")
    return found


# INVERSION
def no_solution(name, omega, bad):
    first = float(numpy.atleast_1d(omega)[numpy.atleast_1d(bad)][0])
    count = int(numpy.count_nonzero(bad))
    return LinkError(f"no positive {name} makes the link resonate at {first / (2 * math.pi) / 1e6:.6g} MHz "
                     f"({count} of {numpy.size(bad)} frequencies have no solution)")


def invert_c1(omega, link):
    """C1 that makes omega a resonance in C1 (eq. 7); link.c1 is not used."""
    omega = angular(omega)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        c1 = link_forms.c1_stationary(omega, link.l1, link.l2, link.r1, link.r2, link.m, link.c2)
    bad = ~numpy.isfinite(c1) | (c1 <= 0)
    if numpy.any(bad):
        raise no_solution("C1", omega, bad)
    return c1


def invert_c2(omega, link):
    """C2 that makes omega a resonance in C2 (the resonance root of eq. 8); link.c2 is not used."""
    omega = angular(omega)
    if link.m == 0:
        raise LinkError("C2 does not change Z_link of an uncoupled link (m = 0)")
    a, b, c = (numpy.asarray(value, dtype=float) for value in link_forms.c2_quadratic(
        omega, link.l1, link.l2, link.r1, link.r2, link.m, link.c1))
    discriminant = b * b - 4 * a * c

    # The quadratic has the sign of d|Z|^2/dC2, so the maximum is the root where
    # it falls through zero, (-b - sqrt(d)) / 2a, whichever the sign of a.
    # Written in the cancellation-free form of that root.
    with numpy.errstate(divide="ignore", invalid="ignore"):
        root = numpy.sqrt(discriminant)
        half = -(b + numpy.copysign(root, b)) / 2
        c2 = numpy.where(b >= 0, half / a, c / half)
    bad = (discriminant < 0) | ~numpy.isfinite(c2) | (c2 <= 0)
    if numpy.any(bad):
        raise no_solution("C2", omega, bad)
    return c2


def phase_dip_c(omega, inductance):
    """Eq. 1 solved for the capacitance: 1 / (omega^2 L). For comparison only."""
    omega = angular(omega)
    if isinstance(inductance, bool) or not isinstance(inductance, numbers.Real) or not inductance > 0:
        raise LinkError(f"inductance must be a positive number, not {inductance!r}")
    return 1 / (omega ** 2 * inductance)


# NETLIST
def spice_number(value):
    return repr(float(value))


def netlist(link, name="link", **expressions):
    """The link as a SPICE subcircuit with ports p and n (the primary).

    A value in expressions replaces the link's own, so a bench can pass
    c2="{c2}" to take it from a .param.
    """
    unknown = sorted(set(expressions) - {"l1", "l2", "r1", "r2", "k", "c1", "c2"})
    if unknown:
        raise LinkError(f"no link value {', '.join(unknown)}")
    values = {"l1": link.l1, "l2": link.l2, "r1": link.r1, "r2": link.r2, "k": link.k, "c1": link.c1, "c2": link.c2}
    text = {key: spice_number(value) for key, value in values.items()}
    text.update({key: str(value) for key, value in expressions.items()})
    return schematic.environment(TEMPLATES).get_template("link.spice.j2").render(name=name, **text)
