Design review findings
======================

The oscillator core is a cross-coupled 5 V nfet pair with a mirrored tail, pfet loads and a continuous-time CMFB, built from the pistil primitives. "Design review of the first plan" found seven faults in the plan, and the fixes are now part of "the pistil architecture". This note keeps one row for each finding with the test or run that covers it.

The oscillator core now exists as a schematic and a layout (doc/oscillator_core.rst), with the admittance, oscillation, operating-point, cmfb_loop, startup, pushing and proof benches (doc/proof.rst), and signoff judges its rows on the extracted cell. What else exists is the primitive parameter set and every primitive of it (doc/primitives.rst: Jinja2 schematics with each finger, unit or segment its own instance, Magic layouts, signoff, and the common-centroid and guard-ring checks), together with ``tests/test_operating_point.py``, and the link math (``pistil.link``) with its tests and its AC check in ngspice. A finding whose test does not exist yet stands in signoff/pending as ``pistil:review:R<n>`` until the step of "the pistil architecture", section "Order of work", that adds it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A transistor-level A1 with 1 pF at pgate leaves three high-impedance nodes in the CMFB loop (pgate, the tank common mode and cm_sense). The margin is -13 to -28 degrees at tt, slow and fast, and in transient the tank common mode swings by more than a volt with its mean 85 to 123 mV off vcm_ref.
     - high
     - pgate is made a low-impedance node that the loads mirror, and the dominant pole is placed on purpose at cm_sense or with a series RC. The sense pole is cancelled with small capacitors across Rs1 and Rs2. The crossover sits well below 13 MHz, with -20 dB or less of loop gain at 13 MHz.
     - The common-mode rows of the oscillation bench with a transistor-level A1, met at schematic level at tt, slow and fast and over 40 samples (-14.1 to 8.1 mV), and the cmfb_loop bench on the same cell. Its margin is 110.1 degrees or more at the three corners and 116.1 degrees or more over 40 samples, and the loop gain at 13 MHz is -24.8 dB or less (doc/oscillator_core.rst, section CMFB and its compensation). The extracted figures come with the layout under the rows' own pending entries.
   * - R2
     - With Rs1 opened, the mean tank common mode moves by only 0.1 to 11 mV against the 75 mV limit, because L1 shorts the tank nodes at DC and the remaining resistor still senses the true mean. A bench kicked by a differential ``.ic`` fakes a catch, because A1 then starts railed.
     - high
     - None, because a path added only to expose the fault would weaken the design. The opened_sense_resistor fault stays, is run and is listed as a miss with this reason. Benches kick the oscillator with a short current pulse into one tank node.
     - The fault run on the extracted cell (doc/oscillator_core.rst, section Faults): -13.5 mV at worst against -8.4 mV for the intact cell, listed in signoff/pending as a miss.
   * - R3
     - The deleted_guard_ring patch removes the outer ring of oscillator_core, but each device still lies inside the ring of its primitive, so a check over devices passes.
     - high
     - The check works per cell. A checked cell must have a closed tap ring of its well type, drawn in its top cell, contacted up to met1 and enclosing all its devices and sub-rings. Otherwise the check prints "no guard ring".
     - The check's cases in tests/test_rings.py, added in step 5: a deleted ring on every primitive, a deleted primitive ring under a kept top ring, a top cell whose only ring is in a sub-cell, gaps, missing contacts, a wrong well type and a device outside the ring. ``make check-guard-rings`` runs on every primitive in CI, and the primitives' deleted_guard_ring fault is caught (doc/primitives.rst, section Figures). The fault on the block's own ring comes with the core layout in step 6. The block's own deleted_guard_ring fault removes the ring of oscillator_core alone and is caught by ``make check-guard-rings`` on the extracted run of doc/oscillator_core.rst, section Faults.
   * - R4
     - The first admittance bench held both tank nodes with DC sources and drove tank_p alone, so the CMFB answered the common-mode half of the drive. It read -145 fF at tt against +83 fF with pgate at AC ground, and 5 mV on vcm_ref moved it to -506 fF.
     - high
     - The CMFB sets the operating point in the bench (an ideal large inductor between the tank nodes, AC drive through large capacitors), and the drive is differential. Each node's figure is Im(I/V)/omega at 13 MHz for the differential mode.
     - ``tests/test_oscillator_benches.py``: the admittance bench on a stand-in cell of capacitors and a negative conductance of known value, and the real cell read with pgate held at AC ground against the bench as it stands (step 3).
   * - R5
     - pgate is not a port of oscillator_core, signoff drops the copy of the cell in the deck, and RC extraction splits pgate into pieces. No deck can put a probe in series with it.
     - medium
     - cmfb_loop is a command bench that splices the probe into ``$SIGNOFF_NETLIST`` on A1's output side and exits non-zero unless it finds the place it expects. R8 changes where the probe sits.
     - ``tests/test_cmfb_loop.py``: the splice on the schematic and on a netlist written in the shape of an RC extraction, the refusals (no device found, one or three fingers found, garbled netlists, a drain net present only as RC pieces), and a two-pole loop in ngspice that reads 52.558 degrees against 52.558 from the closed form (crossover 786.09 kHz against 786.11 kHz).
   * - R6
     - The Table I link is nearly symmetric in C1 and C2, so a swap planted in the shared derivation passes through the 10 pF calibration. The planted 5 pF then comes back at -2.19 to -2.23 percent, 0.2 points past the limit.
     - medium
     - The swap is planted in invert_c2 alone while the calibration uses invert_c1, which the review put at -5.9 percent at 5 pF. Unit tests hold both inversions on the phase-dip link, where a swap is gross. A catch under one point is listed as weak.
     - The swapped_inversion fault (tests/faults/swapped_inversion.patch), planted in ``invert_c2`` alone and run at each corner on the extracted cell. It reads the planted 5 pF as 6.71 to 6.72 percent high, 4.7 points past the limit at every corner, so the catch is not weak (doc/proof.rst, section swapped_inversion, from the signoff run of 2026-12-22). The 15 pF runs alone would not catch it (+0.03 to +0.05 percent). ``tests/test_proof.py`` applies the same patch to a copy of ``pistil.link`` and shows the swap gross on the phase-dip link and 6.6 percent high in the chain at 5 pF on Table I. The phase-dip unit tests (``test_link.py::test_phase_dip_inversions_and_swaps``) hold both inversions there: eq. 7 asked for C2 with C1 and C2 exchanged returns 890 percent too much on the phase-dip link and only 2.3 percent on Table I, and eq. 8 fed C2 in place of the known C1 is 149 percent off on Table I. These figures are from ``pistil.link`` at each link's lower resonance, run on 2026-12-21.
   * - R7
     - nfet_g5v0d10v5 at w=20 nf=4 l=0.5, w=6 nf=4 l=1 and w=6 nf=2 l=1 stops ngspice with "Pclm ... is not positive" at tt, ss and ff.
     - low
     - Schematics render each finger as its own nf=1 instance, and signoff merges parallel devices for LVS.
     - ``tests/test_operating_point.py``, an operating point at tt, ss and ff for every device size in the parameter set. Covered now, so R7 has no pending entry.

Cases from a second review
--------------------------

A second review raised two further cases from reading the plan and the specification, and ran no simulation. Both apply to the plan as written. R8 is shown on a behavioural loop below. For R9 only the arithmetic was checked, because the cell does not exist yet. The severities are our rating.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The output devices of A1 are drawn ABBA or as mirror outputs, so each has two fingers or more, and each finger is a separate device in the schematic and in the RC-extracted netlist. A probe at one device terminal breaks one finger's share of the correction current while the other fingers keep the loop closed. With two fingers it reads (T/2)/(1+T/2) instead of the loop gain T and shows far too much margin.
     - high
     - All parallel drains that carry the output correction of A1, including any mirror output, are moved to one new node, and the probe is placed between that node and pgate. The splice requires the expected finger count and its reading is compared once with the schematic loop gain.
     - ``test_review_cases.py::test_probe_reading`` shows the error on a behavioural loop (figures below). The cmfb_loop splice requires both fingers of A1's output side (``tests/test_cmfb_loop.py``). Through the bench, the two-path loop reads 28.02 degrees with both fingers joined, and 60.02 degrees with one when read above 100 kHz. On the real cell at tt, the spliced reading equals a probe drawn into the schematic at the joined node (117.98 degrees, 69.55 kHz), and with one finger spliced the reading follows (T/2)/(1+T/2) of the full one to 0.5 percent up to 1 MHz. It never reaches 0 dB, so the bench then prints no margin and fails. The first run on the extracted cell comes with the layout.
   * - R9
     - The CMFB loop is closed with 0.6 pF on each tank node, but the 7.34 uH coil is off chip (a wound solenoid in "A Low-Power, Wireless, Capacitive Sensing Frontend Based on a Self-Oscillating Inductive Link", Section IV). Pads, pins, traces and winding add several pF from each tank node to ground, which the ideal floating link of the benches does not hold. The tank common mode is a pole of the loop, and the second review estimates about 30 degrees of margin against 55 with 5 pF per node, and less with C1 built as two capacitors to ground.
     - high
     - The largest capacitance to ground allowed at each tank terminal (coil, pads and OTA input network) is stated, and the CMFB loop is closed from zero to that value before layout. cmfb_loop runs at both ends.
     - The locked limits state 5 pF per tank terminal (cmfb_phase_margin_loaded). The cmfb_loop bench meets it at schematic level at tt, slow and fast with 0 or 5 pF on each node, least 66.9 degrees at fast with 5 pF on both, after the sense strings were raised to 11.8 Mohm (doc/oscillator_core.rst).

For R8 we ran ``tests/cases/review/split_probe.cir`` in ngspice-45 from ``test_review_cases.py::test_probe_reading``. The deck holds T(s) = 4/(s/w0 (1 + s/w0)) with f0 = 1 MHz and x = f/f0, built from two equal transconductors that sum into one node and closed in unity feedback. A current-injection probe reads the loop at the output of one transconductor and, in a second copy of the loop, where both output currents flow. The test compares each reading with the closed-form value to 1 percent in frequency and 1 degree in phase.

.. list-table::
   :header-rows: 1

   * - Probe
     - Unity gain x, hand
     - Unity gain x, ngspice
     - Margin, hand
     - Margin, ngspice
   * - one of two paths
     - 1.732
     - 1.732
     - 60.0 degrees
     - 60.0 degrees
   * - full output current
     - 1.879
     - 1.879
     - 28.0 degrees
     - 28.0 degrees

In this example a one-finger probe reports 60 degrees on a loop that has 28, so it would pass the 55-degree cmfb_phase_margin row on a loop that fails it.

For R9 we checked only the arithmetic of the case. The sense pole 1/(2 pi 500 kohm 10 pF) is at 31.8 kHz, and the zero 1/(2 pi 1 Mohm 50 fF) is at 3.18 MHz and returns 10.7 degrees at 0.6 MHz. On the cell as built, with 11.8 Mohm strings, 153 fF across them and 20.2 pF at cm_sense, the crossover with 5 pF on both tank nodes lies at 27 to 72 kHz and the margin is 66.9 degrees or more (cmfb_loop, doc/oscillator_core.rst).

Review of the CMFB change
-------------------------

A third review read the plan after the fixes of R8 and R9 and ran short schematic transients with a behavioural A1 and a numpy model of the loop. It found the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The cell injects almost no common-mode current at 13 MHz, so with 5 pF on one tank terminal and none on the other, nearly all of the swing lands on the bare node. At ss, 3.0 V and 125 C with the 14 MHz state, the review saw the loads keep 0.23 V and the tail 0.18 V, and at the 12 MHz state the amplitude fell from 1.47 V to 1.18 V. A single cground parameter on both nodes cannot show it.
     - medium
     - Two parameters, cground_p and cground_n. The locked limits run cmfb_phase_margin_loaded at all four combinations of 0 and 5 pF, and amplitude_ground holds the amplitude at the 12 MHz state at the same four combinations.
     - amplitude_ground, met at schematic level at every corner: 1.203 V at slow with 5 pF on tank_p alone, where the tail keeps 0.283 V and the loads 0.365 V. cmfb_phase_margin_loaded, met at schematic level at all four combinations at every corner, 82.5 degrees or more with 5 pF on one node alone and 66.9 degrees or more with both (doc/oscillator_core.rst).
   * - R11
     - With Md matched to one load finger, each load mirrors Md at 2:1, so Md needs 11.25 uA from A1's output side. An A1 of about 10 uA in total cannot supply it, and a tt transient settled with the common mode at 0.97 V, A1 pinned and the tail at 0.16 V.
     - medium
     - A1's tail is tied to Md's current at balance with room to correct. A1's tail copies ibias at 9:2, 22.5 uA, so each side carries Md's 11.25 uA when cm_sense equals vcm_ref.
     - The operating-point bench at tt, slow and fast, where A1's output side carries 0.494 to 0.505 of its tail and all of Md's current, and the common-mode rows, met at schematic level (doc/oscillator_core.rst).

Review of the core layout plan
------------------------------

A fourth review read the layout plan and ran the schematic decks with planted coupling and an extracted pair_nmos. It found the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - signoff's RC netlists name a net's pieces after labels and terminals, such as d2__label1xt2, while the splice accepted only NET__ followed by digits, so it found no drain of A1 in an extracted pair_nmos.
     - high
     - The splice accepts NET__ with any suffix and follows A1's output drains into the pair's instance in a hierarchical netlist.
     - ``tests/test_cmfb_loop.py``: the splice on the drawn block and on pair_nmos, each extracted with resistance by ``signoff extract`` at test time, moves exactly two drains that are NET__ pieces, beside the hand-written cases. The second drawing is signed off on its own RC netlist, whose pgate pieces are named NET__ followed by Magic's suffix (``tests/test_rc_netlist.py`` splices it and moves two drains), and the cmfb_loop rows pass on it (doc/oscillator_core.rst, section Results, signoff run of 2026-12-23).
   * - R13
     - At fast with 5 pF on both tank nodes, 2 fF from each tank node to a1_bias took cmfb_phase_margin_loaded from 66.9 to 51.1 degrees.
     - high
     - Cf of 2.53 pF from a1_bias to avss and Rf cut to one 40 um segment, so that A1's tail current still comes up in time at power-up. a1_bias is routed away from every tank wire.
     - ``tests/test_bias_coupling.py``, which plants 2 fF per node on the schematic and asks for 55 degrees. On the second drawing's RC netlist cmfb_phase_margin_loaded is 70.2 degrees at worst and startup_time 8.9 to 10.4 us (signoff run of 2026-12-23). ``python -m pistil.tank_wiring`` fails when either tank node couples more than 2 fF to a1_bias, and ``make checks`` runs it on the RC netlist, which holds none (``tests/test_tank_wiring.py``).
   * - R14
     - Under a layout fault signoff keeps only the names labelled in the top cell, so a bench that reads pgate, tail or another inner net would crash.
     - medium
     - pgate, tail, a1_tail, a1_bias and cm_sense are labelled on their buses in the top cell, beside the ports.
     - ``tests/test_block_layout.py`` extracts the drawn block with Magic and finds every port and inner name, and a copy with one label deleted loses that name. Every fault entry was run on the second drawing (doc/oscillator_core.rst, section Faults) and gave a verdict, except shorted_tank, whose copy could not build the RC netlist and now builds the layouts alone.

Review of the read-out OTA and the core's second drawing
--------------------------------------------------------

"Design review of the read-out OTA and the core's second drawing" found the cases below. R15 and R19 belong to the read-out OTA (doc/readout_ota.rst), whose rows are held to its schematic until the layout is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - A2 as first planned drives the sink gates through its pfet mirror, so the outputs and the sink gates are both high-impedance nodes. Broken at the controlled gates, the loop crossed unity at 71 to 109 MHz with -15 to -17 degrees, and the output common mode still rang 4 to 6 us after a kick.
     - high
     - A2's mirror output flows into a diode-connected nfet that the trim stacks of both sinks copy at 2:1, so the outputs are the dominant pole. A2's side current of 10 uA and the trim fraction set a loop transconductance of about 60 uS, and A2's tail of 20 uA balances the trims at vocm.
     - The cmfb_loop bench of signoff/readout_ota.toml, the core's splice with the probe between A2's two mirror output drains and the CMFB diode, on the schematic: 73.51 degrees or more at 20 to 30 MHz at tt, slow and fast, and 73.90 degrees or more over 40 samples (signoff run of e6703c5, doc/readout_ota.rst, section Results). The common-mode kick transient at each corner in ``tests/test_readout_known.py``, whose fall time and undershoot agree with the step computed from the probe's loop gain. The output common mode lies 1.4 to 3.4 mV from vocm at the corners.
   * - R16
     - From the plan's own timings the core's transients on the RC netlist would take some 24 to 60 minutes on two cores, before DRC, LVS, pytest and the OTA.
     - high
     - The design note counts the transients per configuration and keeps the time of a whole CI run on two cores. The oscillation, pushing and proof transients stop at 20 us instead of 30 us, and KLU stays on.
     - The whole spec of the RC netlist at 30 us and at 20 us, compared by ``python -m pistil.window_study``: every figure at tt, slow and fast moves by under half a tenth of its row's window (doc/oscillator_core.rst, section Extraction). The timed CI run on two cores quoted there.
   * - R17
     - Placing Rs1 and Rs2, or the two halves of Cb, on either side of the tank axis puts each pair's centroids tens of um apart.
     - medium
     - Rs1 and Rs2 stay one interleaved string pair with end dummies and Cb one common-centroid cap_array, both centred on the axis. Only the tank buses, their stubs and the pins are mirrored.
     - ``make check-centroids``, which lists the sense strings and Cb as matched groups (spread 0.0 nm), and ``tests/test_block_layout.py``, which places every column cell on the axis. The tank capacitance rows on the RC netlist (doc/oscillator_core.rst, section Results).
   * - R18
     - signoff simulates the project's own RC netlist from build/, and a fault copy remakes only what its build step makes, so a patched size would be simulated at the unpatched size.
     - medium
     - The make rule of the RC netlist depends on the layout and both parameter sets, and every fault that patches the layout, the schematic or the sizing runs ``make ... extractions`` in its copy.
     - Each fault entry fails its named row (doc/oscillator_core.rst, section Faults). A copy built by hand with undersized_pair held the pair's fingers at 0.42 um / 2 um in its RC netlist (2026-12-23).
   * - R19
     - Each output is pulled down by its own sink alone, and the first sizes left 31.6 to 33.5 uA in each sink, about 53 V/us into 0.6 pF against about 55 V/us for 1.25 V peak differential at 14 MHz.
     - low
     - Each sink carries about 50 uA, 30 uA fixed and 20 uA trimmed, and each fold source 90 uA. The commonmode bench runs at 12 and 14 MHz with 1.0 and 2.5 V peak differential.
     - The operating-point bench, 48.9 to 49.3 uA per sink at the three corners, and the commonmode bench on readout_buffer, whose 14 MHz, 2.5 V case gives 1.2203 V peak differential out at slow, a gain of 0.4881 against 0.4924 at 1.0 V, so the largest swing compresses by 0.9 percent (signoff run of e6703c5, doc/readout_ota.rst, section Results). The same case on the extracted readout_buffer comes with its layout.
