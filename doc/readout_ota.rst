Read-out OTA
============

The read-out OTA buffers the tank of the oscillator core to the frequency counter. It is a fully differential folded cascode with an nfet input pair, pfet fold sources and cascodes, nfet cascodes and sinks, and a continuous-time CMFB that trims part of each sink. readout_buffer places it in a capacitive-feedback stage: Cin from each tank node to a summing node, Cf from each output back to the opposite summing node, and Rb across each Cf as the DC path. Cin/Cf is 0.5, so a tank swing of 1.0 to 2.5 V peak differential arrives as 0.5 to 1.25 V peak differential at the outputs, and the summing nodes barely move.

This note covers the schematics and their benches. Both cells are cells of signoff/readout_ota.toml with no layout yet, so signoff holds every row to the schematic, and the rows on the extracted cells stay in signoff/pending until the layout is drawn.

Circuit
-------

params/readout_ota.toml names the primitive of each role. The schematics are the templates templates/blocks/readout_ota.spice.j2 and readout_buffer.spice.j2, rendered by ``python -m pistil.block params/readout_ota.toml params/primitives.toml build/cells`` into build/cells/readout_ota.spice and build/cells/readout_buffer.spice, each with the primitive subcircuits it uses. The roles cin_p to rb belong to readout_buffer, which instantiates readout_ota. Every device is a finger of a primitive instance, and no subcircuit carries m=.

.. list-table:: readout_ota ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in_p, in_n
     - input
     - summing nodes; in_p's drains fold into out_n's branch, so out_p - out_n follows in_p - in_n
   * - out_p, out_n
     - output
     - to the counter, 0.5 pF each
   * - vocm
     - input
     - output common-mode target, 1.50 V
   * - ibias
     - input
     - 5 uA reference current, sunk into the diode of ota_bias
   * - avdd, avss
     - supply, ground
     - 3.0 to 3.6 V, as the core

readout_buffer has the ports tank_p, tank_n (to the tank nodes), out_p, out_n, vocm, ibias, avdd and avss. tank_p drives in_p through Cin, and Cf closes from out_n to in_p, so out_p - out_n is half of tank_p - tank_n.

.. list-table:: Devices
   :header-rows: 1

   * - Role
     - Primitive
     - Size
     - Function
   * - pair
     - ota_pair
     - 4 fingers of 10/0.5 per side
     - M1, M2, 40 uA each
   * - bias
     - ota_bias
     - 10/4 units: 1 reference, 16 tail, 4 fold reference
     - Mref on ibias, Mt (80 uA), the fold sources' 20 uA
   * - fold
     - ota_fold
     - 10/4 units: 4 reference, 18 per side
     - M3, M4, 90 uA each
   * - cascode_p, cascode_n
     - ota_cascode_p
     - 4 fingers of 10/0.5
     - M5, M6
   * - sink_p, sink_n
     - cascode_nmos
     - 6 stacks of 10/4 under 10/0.5
     - fixed part of each sink, 30 uA from the reference
   * - trim_p, trim_n
     - ota_trim
     - 2 stacks of 5/1 under 5/0.5
     - controlled part of each sink, 20 uA at balance
   * - cmfb_diode
     - cmfb_diode
     - 1 finger of 5/1
     - the CMFB diode, 10 uA at balance
   * - a2_pair
     - a2_pair
     - 2 fingers of 4/1 per side
     - A2, cm_out against vocm
   * - a2_tail
     - a2_tail
     - 4 units of 10/4
     - A2's tail, 20 uA
   * - a2_load
     - a2_load
     - 2 + 2 fingers of 4/1
     - A2's pfet mirror at 1:1 into the CMFB diode
   * - casn_source, casn_diode
     - casn_source, casn_diode
     - 1 finger of 10/2; 1 finger of 2/2
     - vcasn, 5 uA into a small nfet diode
   * - casp_sink, casp_diode
     - casp_sink, casp_diode
     - 1 unit of 10/4; 1 finger of 1/2
     - vcasp, 5 uA out of a small pfet diode
   * - sense
     - ota_sense
     - two strings of two 34 um segments
     - Rcm1, Rcm2, about 500 kohm each, to cm_out
   * - sense_cap
     - ota_sense_cap
     - two 2.62 um units per side
     - Ccm, 30 fF across each Rcm
   * - cin_p, cin_n
     - buffer_cin
     - one 6.92 um unit
     - Cin, 100 fF, bottom plate on the tank
   * - cf_p, cf_n
     - buffer_cf
     - one 9.85 um unit
     - Cf, 200 fF, bottom plate on the output
   * - rb
     - buffer_rb
     - two strings of two 68 um segments
     - Rb, about 1 Mohm across each Cf

The fixed sinks and every nfet that copies the reference share one 10/4 unit, so that the reference sets the fixed part of each sink. The fold sources sit 0.44 to 0.62 V below avdd, set by vcasp, and vcasn sets the drain voltage of the sinks' lower devices. Both cascode gates come from a 5 uA branch into a small diode.

CMFB
----

Rcm1 and Rcm2 sense the output common mode at cm_out, and Ccm across each puts a zero near the sense pole. A2 compares cm_out with vocm. The side of A2 with its gate on cm_out feeds A2's pfet mirror, whose output flows into the CMFB diode, and the two trim stacks of each sink copy that diode at 2:1. The side with its gate on vocm drains to avdd. When the output common mode rises, the cm_out side carries more, the diode carries more, the trims pull more and the outputs fall, so the loop is negative.

The CMFB diode makes its node a low-impedance one, so the outputs with their 0.5 pF are the loop's dominant pole (design review R15). The crossover is set by A2's transconductance, the mirror ratio and the trim fraction, gm_A2/2 x 1 x 2 / C_out, which puts it at 20 to 30 MHz. The trim fraction is 40 percent of each sink, but A2's side current of 10 uA keeps the loop transconductance at about 60 uS. The next poles are the CMFB diode node (one 5/1 diode against four trim gates) and A2's mirror node, each above 100 MHz by a hand estimate from their transconductance and gate capacitance.

A2's tail carries 20 uA, so each side carries 10 uA when cm_out equals vocm, the diode carries 10 uA and each trim 20 uA. With the fixed 30 uA, each sink then carries the fold source's 90 uA less the pair's 40 uA. The balance is set by ratios of one reference, so it holds at every corner: the output common mode lies 1.4 to 3.4 mV below vocm (Results). An error in the fold sources or the sinks shifts the output common mode by that current over the loop's 60 uS, so a 1 uA error costs about 16 mV. Long units keep both the output conductance error and the mismatch small. With 1 um units, a scratch run of the same circuit with kit devices (2026-12-23, not committed) read -37 to -33 mV at the corners. With 5/2 units for the reference and the sinks and 10/2 fold sources, the signoff run of 2f5af75 read 3.2 to 13.2 mV at the corners and -34.5 to 41.4 mV over 40 samples, and the operating point over 40 samples spread by 16.7 mV (sigma). The 10/4 units bring that to 12.5 mV, and the fold source current's sigma from 3.09 to 1.57 uA (``signoff sim signoff/readout_ota.toml operating_point --schematic --samples 40`` on both sizings, 2026-12-23).

Benches
-------

The benches are Jinja2 decks in benches/readout_ota, rendered by ``python -m pistil.benches params/readout_ota.toml params/primitives.toml signoff/readout_ota.limits.toml build/benches/readout_ota``. The OTA has no link, so the renderer takes no link file. Each deck starts the operating point from the output common mode (``.nodeset``), because two of the first 40 mismatch samples found a false operating point with an output above avdd.

- openloop. Each output holds the opposite input at DC through a 1 GH inductor, the inputs are driven in antiphase through 1 F, and each output carries 0.5 pF. The deck writes the differential gain (v(out_p) - v(out_n)) / (v(in_p) - v(in_n)) from 1 Hz to 10 GHz to a raw file, and its post script, ``python -m pistil.openloop``, reads it with spicelib and prints gbw_mhz, pm_deg, dc_gain_db and gain_13mhz_db through the margins of ``pistil.cmfb_loop``. The deck also prints the supply current idd_ua (ibias included) and the output common mode.
- operating_point. The open-loop bench's cell at its operating point. It prints idd_ua, the output common mode, the fold sources' headroom, the tail voltage and the currents of the tail, a fold source, a fixed sink, a trim, the CMFB diode and A2's tail, finger by finger. It reads inner nets and devices by name, so it runs on the schematic only, and no row uses it.
- commonmode. readout_buffer with 0.5 pF on each output, its tank inputs driven in antiphase around vocm by 1.0 and 2.5 V peak differential at 12 and 14 MHz, four transients in one deck. Each runs 1 us (five Rb Cf) and then 20 cycles, over which cm_error_mv is the mean output common mode less vocm, out_peak_v half the peak-to-peak differential output, and gain out_peak_v over the drive. Every cm_error_mv is judged. At tt on the first sizing, a 2 ns step with 1 us of settling read every cm_error_mv within 4 uV and every out_peak_v within 0.3 mV of a 0.2 ns step with 2 us, and its deck took 8 s against 15 s at 1 ns and 27 s at 0.5 ns (``signoff sim``, 2026-12-23).
- input_load. readout_buffer driven in antiphase at 13 MHz, 0.5 V each, through a 0 V source at each tank input. cin_ff is Im(I/V)/omega of each input, printed for both.
- cmfb_loop. A command, ``python -m pistil.cmfb_loop params/readout_ota.toml params/primitives.toml``, the core's splice with the correction path of the OTA: it moves the drain of every finger of A2's mirror output (the pfet model, gate on a2_mirror, a channel terminal on cmfb) to a new node a2_out and exits with an error unless it moved exactly the two that a2_load draws. The probe sits between a2_out and cmfb, and the deck holds the outputs as the open-loop bench does, with the inputs at AC ground. pm_deg, ugf_mhz, gain_13mhz_db and dc_gain_db are read as in the core.

The known-answer tests are in ``tests/test_readout_known.py``. These figures are from its run of 2026-12-23 at 851f334.

- openloop reads a two-pole macromodel, whose 1 GH holds set its operating point, as 235.512 MHz, 62.942 degrees and 46.020 dB against 235.514 MHz, 62.942 degrees and 46.020 dB by hand. The same model with its sign exchanged is refused as a positive loop.
- commonmode reads ideal outputs 20 mV above vocm with a gain of 0.5 as 20.000 mV and 0.49996 to 0.49998 in all four cases, and outputs 35 mV below as -35.000 mV.
- input_load reads 120 fF on tank_p and 80 fF on tank_n as 120.0 and 80.0 fF on the right inputs, and the exchanged values the other way round. With 30 fF more between the inputs it reads 180 and 140 fF, which only a differential drive gives.
- A common-mode kick of 30 uA for 0.2 ns into each output of the schematic is the second measure of the CMFB margin. It returns with one zero crossing and an undershoot of 2.55, 2.03 and 3.27 percent at tt, slow and fast, which the second-order relation turns into 68.1, 69.0 and 67.0 degrees against the probe's 75.3, 76.5 and 73.5 degrees. Its 90 to 10 percent fall of 9.83, 12.38 and 7.97 ns lies within 4 percent of the closed-loop step computed from the probe's own loop gain (9.94, 12.69 and 7.94 ns), and its undershoot within 0.2 points of that step's overshoot (2.43, 1.79 and 3.36 percent). The second-order relation reads about 7 degrees less than the probe because the loop is not a two-pole one, but the kick and the probe's own step agree.

Budgets and figures
-------------------

The plan's budgets came from a scratch run with an ideal tail and an ideal CMFB. The figures are from the signoff run of e6703c5 on the schematic (section Results), and the supply current, headroom and sink currents from ``signoff sim signoff/readout_ota.toml operating_point --schematic --samples 0`` at 851f334, which has the same sizing.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Schematic
   * - Unity-gain frequency, tt / slow / fast
     - 195 / 147 / 255 MHz, 141 MHz at slow with junctions
     - 181.0 / 135.9 / 238.2 MHz
   * - Phase margin
     - 78 / 80 / 77 degrees
     - 77.9 / 79.1 / 76.5 degrees
   * - DC gain
     - 56 to 61 dB
     - 48.2 / 46.6 / 49.4 dB
   * - Supply current
     - about 180 uA and 20 to 30 uA in A2 and bias
     - 248.6 / 249.6 / 247.9 uA
   * - Fold source headroom
     - 0.45 V at slow
     - 0.51 / 0.62 / 0.44 V
   * - Sink current per side (slew)
     - about 50 uA, 55 V/us needed
     - 49.1 / 49.3 / 48.9 uA
   * - CMFB crossover and margin
     - well below the non-dominant poles, 55 degrees or more
     - 25.0 / 20.2 / 30.1 MHz with 75.3 / 76.5 / 73.5 degrees
   * - Input capacitance per tank node
     - about Cin, 100 fF
     - 99.4 / 113.1 / 86.3 fF

The DC gain falls short of the plan because Rcm1 and Rcm2 load each output with 500 kohm in the differential mode, where cm_out is a virtual ground. At 13 MHz the open-loop gain is still 20.5 dB at slow, and the buffer's gain of 0.4881 to 0.4944 against 0.5 follows from it. The input capacitance follows the MIM corner of Cin (high at slow, low at fast). The sink current per side, fixed and trim together, slews the 0.6 pF of an output with Ccm and Cf at about 81 V/us or more, against the 55 V/us of 1.25 V peak differential at 14 MHz.

Results
-------

From ``signoff run signoff/readout_ota.toml -j 4 -v`` at commit e6703c5 on 2026-12-23, on the schematics. Each cell gives the least and greatest figure at that corner. The commonmode figures span the four drive cases. gbw, phase_margin, common_mode and common_mode_mismatch are stretch rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - 40 samples at tt
   * - gbw
     - 100 MHz or more
     - 180.95
     - 135.89
     - 238.16
     -
   * - phase_margin
     - 60 degrees or more
     - 77.87
     - 79.09
     - 76.50
     -
   * - common_mode
     - -50 to 50 mV
     - -1.42 to -1.39
     - -3.35 to -3.25
     - -1.83 to -1.75
     - -38.19 to 18.85
   * - cmfb_phase_margin
     - 55 degrees or more
     - 75.29 at 24.99 MHz
     - 76.53 at 20.19 MHz
     - 73.51 at 30.09 MHz
     - 73.90 to 76.55
   * - input_capacitance
     - 150 fF or less
     - 99.35
     - 113.14
     - 86.33
     -

The buffer's gain and output amplitude from the same run, for each drive case of the commonmode bench:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow
     - fast
   * - 12 MHz, 1.0 V
     - 0.4935, 0.4935 V
     - 0.4944, 0.4944 V
     - 0.4905, 0.4905 V
   * - 12 MHz, 2.5 V
     - 0.4937, 1.2343 V
     - 0.4937, 1.2342 V
     - 0.4909, 1.2273 V
   * - 14 MHz, 1.0 V
     - 0.4925, 0.4925 V
     - 0.4924, 0.4924 V
     - 0.4903, 0.4903 V
   * - 14 MHz, 2.5 V
     - 0.4920, 1.2299 V
     - 0.4881, 1.2203 V
     - 0.4909, 1.2274 V

Each cell gives the gain and the peak differential output. Only the largest swing at slow compresses, by 0.9 percent against the same frequency at 1.0 V.

Over the samples the output common mode spreads by about 16 mV per uA of mismatch current in the folded branches, and A2's own offset adds to it. The sample at -38.19 mV is the one furthest out of 40, at about three of the operating point's 12.5 mV sigma. common_mode_mismatch is a stretch row and holds.

Faults
------

reversed_cmfb_sense (tests/faults/reversed_cmfb_sense.patch) exchanges A2's two inputs in the template, so the CMFB loop turns positive. signoff builds the copy with ``make schematics benches`` and runs row cmfb_phase_margin. The operating point of the copy sits on the loop's unstable balance, where the probe reads a loop gain of -180 degrees at 1 Hz and 0 dB near the usual crossover. The bench refuses a loop that is positive at DC and prints no figure, so the row is not measured, and signoff counts that as no catch. No binding row fails by a figure either: the input capacitance reads as in the intact cell, because the AC analysis sits on the same balance. The commonmode transient leaves the balance and runs away, with the output common mode 1.43 to 1.59 V above vocm at tt (``signoff sim`` in the fault's copy at 6cd1148), but common_mode is a stretch row and holds no item. The fault therefore stays listed as a miss in signoff/pending (fault runs of 6cd1148 and e6703c5, 2026-12-23).

CI time
-------

The OTA's rows run 43 times each, at three corners and over 40 samples, and the commonmode bench holds four transients in each run. ``signoff run signoff/readout_ota.toml`` spent 188 s on spec and 5 s on the fault in the CI run of ebe8609 (``.ci/run`` on a fresh clone, two cores, empty HOME), which took 3012 s in all. Of that, the core's spec took 1633 s and its faults 736 s, and pytest 233 s (1479 passed, 2 xfailed).
