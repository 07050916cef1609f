import argparse
import cmath
import math
import sys
import time
from pathlib import Path

import numpy
from scipy import optimize

from pistil import link

ROOT = Path(__file__).resolve().parent.parent.parent
TWO_PI = 2 * math.pi


def slope_in_c2(c2, omega, a_link):
    """d|Z_link|^2/dC2 in plain complex arithmetic, for one frequency."""
    secondary = 1j * omega * a_link.l2 + 1 / (1j * omega * c2) + a_link.r2
    primary = 1j * omega * a_link.l1 + a_link.r1 + (omega * a_link.m) ** 2 / secondary
    impedance = 1 / (1 / primary + 1j * omega * a_link.c1)
    secondary_slope = 1j / (omega * c2 * c2)
    primary_slope = -(omega * a_link.m) ** 2 * secondary_slope / secondary ** 2
    impedance_slope = impedance ** 2 * primary_slope / primary ** 2
    return 2 * (impedance.conjugate() * impedance_slope).real


def root_find(omegas, a_link, low, high):
    found = numpy.empty(len(omegas))
    for index, omega in enumerate(omegas):
        found[index] = optimize.brentq(slope_in_c2, low, high, args=(omega, a_link), xtol=1e-20, rtol=1e-12)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/link/benchmark.py",
                                     description="Time invert_c2 against scipy root finding on |Z_link|.")
    parser.add_argument("--count", type=int, default=1_000_000, help="frequencies (default 1e6)")
    arguments = parser.parse_args(argv)
    if arguments.count < 1:
        parser.error("--count must be at least 1")

    # Frequencies of Table I's lower resonance for C2 from 5 pF to 15 pF. The
    # bracket holds the resonance root of every frequency and not the
    # anti-resonance root, which lies above 19 pF here.
    a_link = link.load(ROOT / "params" / "links.toml")["table1_passive"]
    omegas = TWO_PI * numpy.linspace(12.84e6, 13.47e6, arguments.count)
    low, high = 2e-12, 18e-12

    start = time.perf_counter()
    closed = link.invert_c2(omegas, a_link)
    closed_seconds = time.perf_counter() - start

    start = time.perf_counter()
    searched = root_find(omegas, a_link, low, high)
    search_seconds = time.perf_counter() - start

    difference = numpy.max(numpy.abs(closed / searched - 1))
    print(f"frequencies = {arguments.count}")
    print(f"invert_c2_s = {closed_seconds:.4g}")
    print(f"brentq_s = {search_seconds:.4g}")
    print(f"ratio = {search_seconds / closed_seconds:.4g}")
    print(f"largest_relative_difference = {difference:.3g}")
    return 0 if difference < 1e-8 else 1


if __name__ == "__main__":
    sys.exit(main())
