Link math
=========

The interrogator counts the frequency at which the oscillator and the parallel-parallel link resonate, and turns it into the unknown capacitance on either side of the link. ``pistil.link`` holds that math after "A Low-Power, Wireless, Capacitive Sensing Frontend Based on a Self-Oscillating Inductive Link", Section II-B. Frequencies are angular (rad/s) and every value is in SI units.

.. list-table::
   :header-rows: 1

   * - Name
     - Returns
   * - ``Link``
     - L1, L2, R1, R2, M, C1 and C2 as a frozen value, with k as a property. ``Link.from_k`` takes k in place of M, and ``load`` reads named links from a TOML file.
   * - ``z_link(omega, link)``
     - Z_link of eq. 2, the impedance that the oscillator sees at the primary
   * - ``resonances(link)``
     - the roots of eq. 3 in ascending order, one for an undercoupled link and resonance, anti-resonance, resonance for an overcoupled one
   * - ``invert_c1(omega, link)``, ``invert_c2(omega, link)``
     - C1 of eq. 7 and C2 of eq. 8 (the resonance root), ignoring the link's own value of the unknown
   * - ``phase_dip_c(omega, inductance)``
     - eq. 1 solved for the capacitance, for comparison only
   * - ``netlist(link, name, **expressions)``
     - the link as a SPICE subcircuit with ports p and n, from templates/link/link.spice.j2

The links of the paper are in params/links.toml: Table I in passive mode (the oscillator benches), the phase-dip example of Fig. 2 with C_stray of Fig. 8, and the symmetric link of Fig. 4.

Derivation
----------

sympy derives the forms once, in pistil/derive_link.py, and writes them to pistil/link_forms.py, which is committed and says so in its first lines. ``make link-forms`` writes it again. ``tests/test_link.py`` holds the committed module against a fresh derivation at a fixed point, and the derived eq. 7 and eq. 8 against the printed forms at every resonance of the three links.

- Eq. 7. The inverse of Z_link is the primary branch admittance plus j omega C1, so \|Z_link\| has one maximum in C1, where C1 = -Im(Y_a)/omega. The derived form equals the printed one term by term.
- Eq. 8. The numerator of d\|Z_link\|^2/dC2 is a quadratic a C2^2 + b C2 + c, after the positive factor 2 M^2 omega^4 is divided out. Its resonance root is the one where the quadratic falls through zero, (-b - sqrt(b^2 - 4ac))/2a, whatever the sign of a, and this is the printed (A + sqrt(B))/C. At the lower resonance of Fig. 4 it is the smaller root, and at the upper resonance the larger one. It is computed in the form that avoids cancellation.
- Eq. 3. \|Z_link\|^2 is N(x)/D(x) in x = omega^2 with N of degree 3 and D of degree 4, so N'D - ND' is of degree 6 in x, the 12th-order polynomial of the paper. Its coefficients are scaled by the geometric mean of the two tank frequencies before numpy finds the roots. Each positive real root is then refined by Brent's method on d\|Z_link\|^2/domega from eq. 2, between the geometric means of neighbouring roots. A candidate without a sign change there is dropped, which settles two roots that merge near critical coupling.

Where no positive capacitance makes the link resonate at the given frequency, both inversions raise ``LinkError`` and name the first such frequency, as do eq. 8 on an uncoupled link and any frequency that is not positive. On the symmetric link of Fig. 4 this band runs from 15.915 to 15.995 MHz for C2 and from 15.923 to 15.987 MHz for C1, just below the anti-resonance at 15.996 MHz (``pistil.link`` on a 1 kHz grid, run on 2026-12-21). This is the asymptote of Section II-B.

Accuracy
--------

Eq. 7 and eq. 8 put the maximum of \|Z_link\| in C at the measured frequency, while the link resonates where the maximum in frequency lies. The two conditions part slightly, so even an exact resonance does not give back the capacitance exactly. The AC check in doc/link_check.rst measures this with ngspice. On the Table I link at its lower resonance, C2 from 5 pF to 15 pF comes back within +0.111 and -0.104 percent, where eq. 1 is 40 to 280 percent off. On the phase-dip link the error is under 1e-3 percent at the resonance that the swept capacitor sets. Eq. 8 at the phase-dip link's upper resonance, which moves by under 10 kHz for C2 from 5 pF to 15 pF (Section II-C), returns 3.0040 pF for the nominal 3 pF, +0.133 percent. ``test_link.py::test_c2_of_own_resonance`` asks 1e-5 there and stands as a listed miss in signoff/pending (``pistil.link``, run on 2026-12-21).

At the upper resonance of the Table I link the two conditions part far more for C1, and eq. 7 returns C1 2.6 to 12.6 percent low over 15 pF to 25 pF. The check shows that sweep without judging it. The oscillator holds the lower resonance, so a calibration of C1 must be taken there.

On the phase-dip link, eq. 7 asked for C2 with C1 and C2 exchanged is 890 percent off, while on Table I the same exchange is 2.3 percent off (design review R6 and ``test_link.py::test_phase_dip_inversions_and_swaps``).

Speed
-----

``make link-benchmark`` inverts 10^6 frequencies of Table I's lower resonance with ``invert_c2`` and again by scipy's brentq on d\|Z_link\|^2/dC2, one frequency at a time. On 2026-12-21 on an 8-core machine, ``invert_c2`` took 0.116 s and brentq 95.9 s, a ratio of 824, and the two agreed to 4.8e-10.
