End-to-end proof
================

The proof closes the loop that the interrogator exists for. The extracted oscillator core drives the Table I link in transient, its frequency is measured and inverted to C2 with ``pistil.link``, and the result is held against the planted C2. Row c2_inversion asks for the planted 5 pF and 15 pF within 2 percent at every corner. The extracted cell meets it with 0.65 percent at worst.

Method
------

The bench is a command, ``python -m pistil.proof``, which signoff runs on the extracted cell once for each corner and planted C2 (``cell = "oscillator_core"``, bench proof in signoff/oscillator_core.toml). It renders benches/oscillator_core/proof.sp.j2 around the header and netlist that signoff hands it. The deck holds the Table I link with C1 at its nominal 18.7 pF, the supply, ibias and vcm_ref, and the oscillation bench's kick (10 uA for 50 ns into tank_p at 100 ns). It runs two transients of 30 us, one after the other:

1. a calibration run at a reference C2 of 10 pF;
2. a run at the planted C2, from the row's parameter (SIGNOFF_C2).

Each run writes v(tank_p), v(tank_n) and v(avdd) to a raw file in the run folder, and the command reads them with spicelib through ``pistil.frequency``, as the pushing bench does. The frequency is taken from the rising zero crossings of the differential voltage, each found on the cubic through two samples on either side, over the last 100 whole cycles before the final crossing. That is the oscillation bench's window, read in full precision.

The calibration frequency is inverted with eq. 7 of "A Low-Power, Wireless, Capacitive Sensing Frontend Based on a Self-Oscillating Inductive Link" (Section II-B) at the reference C2, which gives an effective C1. It holds the link's 18.7 pF together with the cell's own differential capacitance and its wiring. The planted frequency is then inverted with eq. 8 at that effective C1. The command prints c2_error_pct, 100 (C2 inverted / C2 planted - 1), and beside it freq_calibration_mhz, freq_mhz, c1_effective_pf and c2_inverted_pf.

The calibration is what makes the 2 percent reachable. Inverted with C1 at its nominal 18.7 pF, the frequencies of the run below return 6.97 to 7.21 pF for the planted 5 pF (+39 to +44 percent) and 15.36 to 15.42 pF for 15 pF.

Each corner holds four transients, not three. signoff runs the command once for each planted C2, and each run has its own folder, so the calibration is run twice at every corner. The two calibrations are the same deck and give the same frequency to every printed digit.

Time step
~~~~~~~~~

The proof runs with a 1 ns largest step (``tran 0.5n 20u 0 1n``), half the oscillation bench's. It ran at 0.5 ns until the core was signed off on its RC netlist, where the proof's twelve transients and the twelve of the fault's copy took CI past its 60 minutes on two cores (doc/oscillator_core.rst, Extraction). The trapezoidal rule reads an LC tank (omega h)^2 / 12 slow, about 0.23 percent at 2 ns (doc/oscillator_core.rst, Results). The calibration books most of that as capacitance. The error grows with the square of the frequency, though, so the 5 pF run, 1.5 percent above the calibration, is read some 70 ppm slower again, and at 5 pF each ppm of frequency between the two runs moves C2 by about 0.0092 points. At 15 pF the same ppm moves it by about 0.0008 points. These sensitivities are from ``pistil.link`` on the Table I link with C1 of 18.9 pF.

The step was compared at tt on the first drawing's capacitance-only extraction, with ``proof.prove`` run on the header and netlist of a ``signoff sim`` run in scratch folders on 2026-12-22, with 30 us transients.

.. list-table::
   :header-rows: 1

   * - Largest step
     - Calibration
     - At 5 pF
     - At 15 pF
     - c2_error_pct at 5 pF
     - c2_error_pct at 15 pF
   * - 2 ns (the oscillation bench's)
     - 13.171207 MHz
     - 13.372364 MHz
     - 12.767331 MHz
     - -0.110
     - +0.038
   * - 0.5 ns (the proof's until 2026-12-23)
     - 13.199297 MHz
     - 13.401753 MHz
     - 12.792956 MHz
     - +0.635
     - -0.182
   * - 0.125 ns
     - 13.201058 MHz
     - 13.403595 MHz
     - 12.794563 MHz
     - +0.682
     - -0.196

From 0.5 ns to 0.125 ns the frequencies rise by 133.4, 137.4 and 125.6 ppm, and the inverted C2 moves by 0.047 points at 5 pF and 0.014 points at 15 pF, under the 0.2 points that a tenth of the limit allows. From 2 ns to 0.5 ns the same 5 pF moved by 0.745 points, which is why the proof does not take the oscillation bench's step. On the second drawing's RC netlist, the six runs of the row at 1 ns against the signed-off run at 0.5 ns (``signoff sim signoff/oscillator_core.toml proof --corner tt,slow,fast --samples 0``, 2026-12-23, compared by ``python -m pistil.window_study``) move c2_error_pct by -0.151 to -0.150 points at 5 pF and +0.044 points at 15 pF, under the 0.4 points that a tenth of the row's window allows. Each command, two transients, took about 130 s at 1 ns with six at once, against 195 s at 0.5 ns in the CI run of commit 371ca19. With four such runs at once on an 8-core machine, each 0.125 ns pair of transients took 418 s, against 112 s at 0.5 ns and 31 s at 2 ns.

The step also explains the cell capacitance that the plan quotes. On the schematic at tt (``signoff sim signoff/oscillator_core.toml proof --corner tt --schematic``, 2026-12-22), the effective C1 is 18.912 pF at 2 ns and 18.824 pF at 0.5 ns. The 124 fF that the cell adds at 0.5 ns is the admittance bench's small-signal figure (244.7 fF per node, 122 fF across the tank) within 2 fF. The 212 fF, 1.75 times that figure, that the 2 ns run gave is mostly the step's frequency error, which the calibration takes for capacitance.

What remains
~~~~~~~~~~~~

Eq. 8 gives the C2 at which \|Z_link\| is stationary in C2, while a negative-conductance cell oscillates where the tank's phase is zero. Eq. 7 is the zero-phase condition itself, because only the susceptance of C1 depends on C1, so the calibration is exact. Eq. 8 is not. Fed the zero-phase frequencies of the Table I link with C1 of 18.9 pF, it returns 5 pF as 0.54 percent high and 15 pF as 0.09 percent low. That offset of the method is most of what the extracted cell reads below, and it leaves about 1.35 points of the limit at 5 pF.

Results
-------

From ``signoff sim signoff/oscillator_core.toml proof --corner tt,slow,fast --samples 0 -j 6`` on 2026-12-23, on the RC netlist of the core's second drawing with the 1 ns step and 20 us transients (doc/oscillator_core.rst, Extraction). The calibration frequency and the effective C1 are the same in both runs of a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibration at 10 pF
     - Effective C1
     - Planted C2
     - Frequency
     - Inverted C2
     - c2_error_pct (-2 to 2)
   * - tt
     - 13.2059917 MHz
     - 18.87798 pF
     - 5 pF
     - 13.4092082 MHz
     - 5.025180 pF
     - +0.504
   * - tt
     -
     -
     - 15 pF
     - 12.7975586 MHz
     - 14.97806 pF
     - -0.146
   * - slow
     - 13.2012611 MHz
     - 18.89277 pF
     - 5 pF
     - 13.4040980 MHz
     - 5.024386 pF
     - +0.488
   * - slow
     -
     -
     - 15 pF
     - 12.7936761 MHz
     - 14.97981 pF
     - -0.135
   * - fast
     - 13.2101051 MHz
     - 18.86514 pF
     - 5 pF
     - 13.4136572 MHz
     - 5.025704 pF
     - +0.514
   * - fast
     -
     -
     - 15 pF
     - 12.8008923 MHz
     - 14.97689 pF
     - -0.154

The cell adds 165 to 193 fF to C1 at 1 ns, and 148 to 175 fF in the signed-off run of 2026-12-23 at 0.5 ns (commit c93f01c), where c2_error_pct was +0.638 to +0.665 percent at 5 pF and -0.179 to -0.199 percent at 15 pF. On the first drawing at 0.5 ns the errors were +0.616 to +0.649 and -0.169 to -0.192 percent (``signoff run``, 2026-12-22). In the 0.5 ns runs the swing over the window was 1.75 to 1.82 V peak in the calibration runs and at 5 pF, and 1.53 to 1.57 V at 15 pF. Read from the run's raw files, the peak of the second half of each window lay 0.11 to 0.47 percent above the first, against 0.015 percent in the 30 us runs, so the swing still grows a little at 20 us. The inversion reads the frequency alone, and the same spec at 30 us moved c2_error_pct by 0.016 points at most (doc/oscillator_core.rst, Extraction).

Known answers
-------------

``tests/test_proof.py`` runs the whole chain on a stand-in cell (tests/cases/proof/standin.spice): 200 fF across the tank and a limited negative conductance of -100 uS tanh(v / 0.2 V) x 0.2 V, about six times the link's loss at its lower resonance, so that it settles well inside a 20 us run. The expected values come from ``pistil.link``, never from the command's output. These figures are from the test run of 2026-12-23.

- Frequencies. The calibration and the two planted runs read 13.191271, 13.393483 and 12.784062 MHz. They lie 49.7, 54.7 and 16.3 ppm below the link's lower resonance with C1 of 18.9 pF, moved by the trapezoidal rule's error at 1 ns, within the test's 100 ppm. What is left is the gap between the zero-phase and \|Z\|-peak frequencies. Twice or half the stand-in's capacitance would move a frequency by 1900 to 5100 ppm.
- Effective C1. 18.92404 pF against 18.92366 pF, the drawn 18.9 pF moved by the step's error at 1 ns (0.02 pF allowed). A factor of 2 in the stand-in moves it by +0.2 or -0.1 pF.
- Inverted C2. 5.01670 pF (+0.334 percent) and 14.99605 pF (-0.026 percent), the method's offset above (+0.54 and -0.09 percent) less the step's share.
- Time step. At a quarter of the proof's step the calibration and the 5 pF frequencies rise by 538.1 and 554.8 ppm, against 537.0 and 553.6 ppm from (2 / h) atan(omega h / 2), and c2_error_pct moves from +0.3341 to +0.5200, 0.186 points.
- Inversion alone. The calibration returns C1 to 1e-9 from the zero-phase frequency for three values of C1 and two reference values of C2. The inversion agrees with a numerical search for the maximum of \|Z_link\| over C2 to 1e-6.

The test file's checks were also run against deliberate errors in a scratch copy: twice and half the stand-in's capacitance, C1 and C2 exchanged in the deck, the swapped inversion below, the other root of eq. 8, the sign of the error flipped, a calibration from the planted frequency and the 2 ns step. Each made at least one test fail.

Bad inputs
~~~~~~~~~~

Each of these ends the command with exit code 1 and a single line on stderr, and prints no figure:

- a run that stops oscillating. A stand-in with half the conductance that the link needs rings down after the kick, and its ringing still crosses zero to the end of the run, so the command also refuses a window whose peak swing falls by more than 10 percent from its first half to its second ("the oscillation is dying out"). A ring-down of the link, whose Q is about 100, falls by about 80 percent from the first half of the window to the second, while the extracted cell's swing holds within 0.015 percent.
- a calibration frequency with no C1. A stand-in with a stiff tank of its own oscillates at 18.79 MHz, where eq. 7 has no positive C1 for a C2 of 10 pF (18.59 to 19.02 MHz).
- a netlist that is missing, cut off inside the subcircuit, not text, or without the cell at its six ports.
- a planted C2 that is not set, not a SPICE number, or not positive.

ngspice's output is searched for "error" and "fatal" as whole words, so a net of the cell named bias_error is no alarm.

swapped_inversion
-----------------

tests/faults/swapped_inversion.patch exchanges C1 and C2 inside ``invert_c2`` alone, which then solves eq. 7 with the known C1 in the place of C2. The calibration keeps ``invert_c1``, so the reference path does not pass through the patched code (design review R6). The fault entry needs no build, because the command in the fault's copy imports the patched ``pistil.link``. spec:c2_inversion must fail.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 pF read as
     - Past the limit
     - 15 pF read as
   * - tt
     - 5.3286 pF (+6.571 percent)
     - 4.57 points
     - 15.0112 pF (+0.075 percent)
   * - slow
     - 5.3285 pF (+6.570 percent)
     - 4.57 points
     - 15.0131 pF (+0.087 percent)
   * - fast
     - 5.3284 pF (+6.569 percent)
     - 4.57 points
     - 15.0100 pF (+0.066 percent)

These figures are the fault's own runs at the 1 ns step in .ci/run of commit 3c52c54 (2026-12-23, the command's output in each run folder of the fault's copy). They equal the patched ``invert_c2`` applied to the frequencies of the intact runs, because the patch leaves the simulations as they are. The catch at 5 pF is 4.6 points past the limit at every corner, so it is not weak. The 15 pF runs alone would not catch the swap. Table I's link is nearly symmetric in C1 and C2, so the swap is a few percent at 5 pF. On the phase-dip link it is many times the limit, and ``tests/test_proof.py`` applies the same patch to a copy of ``pistil.link`` and shows it there, as well as in the chain at 5 pF on Table I.

Run time
--------

The spec check runs the command six times and the fault's copy six times more, 24 transients of the extracted cell in all. In .ci/run on a fresh clone of commit 3c52c54 on two cores (``taskset -c 0,1``, ``env -i`` and an empty HOME, 2026-12-23), on the RC netlist at the 1 ns step, each command run took 105 s on average, two transients each, so about 10.5 minutes of one core go to the proof in the spec check and as many in the fault's copy. In that run the core's spec check took 1575 s, its faults 748 s, and the whole of .ci/run 2776 s. At the 0.5 ns step the same CI took 4085 s (commit 371ca19), with 195 s for each command run.
