Oscillator core
===============

The oscillator core is the negative-conductance cell that keeps the Table I link of "A Low-Power, Wireless, Capacitive Sensing Frontend Based on a Self-Oscillating Inductive Link" oscillating between 12 and 14 MHz. An nfet cross-coupled pair with a mirrored tail switches the tail current between the tank nodes, pfet current-source loads return it, and a continuous-time CMFB sets the tank common mode to vcm_ref through the gates of the loads. L1 of the link is a DC short between tank_p and tank_n, so the loads and the CMFB alone set the common mode.

This note covers the schematic, its benches and the layout. signoff judges every row on the extracted cell. The end-to-end proof, row c2_inversion, has a note of its own (doc/proof.rst).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - tank_p, tank_n
     - inout
     - tank terminals to the link primary
   * - ibias
     - input
     - 5 uA reference current, sunk into the tail mirror's diode
   * - vcm_ref
     - input
     - tank common-mode target, 1.50 V nominal, from below 5 kohm (it carries Cs)
   * - avdd
     - supply
     - 3.0 V to 3.6 V
   * - avss
     - ground
     -

Circuit
-------

params/oscillator_core.toml names the primitive of each role, and the schematic is the template templates/blocks/oscillator_core.spice.j2, rendered by ``python -m pistil.block`` into build/cells/oscillator_core.spice together with the primitive subcircuits it uses. Every device of the core sits in one of the primitive instances below, so LVS compares each device with its size. Each finger and each unit is its own instance, and no subcircuit carries m=.

.. list-table::
   :header-rows: 1

   * - Device
     - Built as
     - Size
     - Role
   * - M1, M2
     - pair_nmos (Xpair)
     - 4 fingers of 5 um / 1 um per side
     - cross-coupled pair, source on net tail
   * - Mref, M0
     - mirror_nmos (Xtail)
     - 2:18 units of 4 um / 4 um
     - tail, 45 uA from ibias
   * - M3, M4, Md
     - mirror_pmos (Xloads)
     - 2 fingers of 5 um / 2 um per load, 1 for Md
     - loads with gates on pgate, Md the diode on pgate, mirrored 2:1 by each load
   * - A1
     - a1_pair (Xa1_pair)
     - 2 fingers of 4 um / 2 um per side
     - CMFB amplifier, cm_sense against vcm_ref
   * - A1 tail
     - a1_tail (Xa1_tail)
     - 9 units of 4 um / 4 um
     - 22.5 uA, gate on a1_bias
   * - Rf
     - bias_resistor (Xbias_resistor)
     - one segment of 40 um, about 0.3 Mohm
     - gate resistor from ibias to a1_bias
   * - Cf
     - bias_cap (Xbias_cap)
     - 2 units of 25 um by 25 um, 2.53 pF
     - from a1_bias to avss
   * - Rs1, Rs2
     - res_string (Xsense)
     - 8 segments of 200 um per side, 11.8 Mohm
     - common-mode sense from each tank node to cm_sense
   * - Cb
     - cap_array (Xbypass)
     - 2 units of 6.04 um by 6.04 um per side, 161 fF
     - across each sense string
   * - Cs
     - filter_cap (Xfilter)
     - 16 units of 25 um by 25 um, 20.2 pF
     - from cm_sense to vcm_ref

The reference side of A1 (gate on vcm_ref) has its drains on pgate, so A1's output current flows in Md, and the loads mirror it. Md makes pgate a low-impedance node (about 24 kohm at tt). The sense side has its drains on avdd. When the tank common mode rises, cm_sense rises, the current of the reference side falls, pgate rises and the loads give less current, so the loop is negative.

Sizing
------

The tail copies ibias at 9:1 and each load carries half of it, 22.5 uA. Each load mirrors Md at 2:1, so Md carries 11.25 uA at balance, all of it from the reference side of A1. A1's tail copies ibias at 9:2, 22.5 uA, so each side of A1 carries exactly Md's current when cm_sense equals vcm_ref, whatever the corner, and A1 can move Md's current from zero to twice its balance value. The operating-point bench shows the reference side carrying 0.494 to 0.505 of A1's tail and all of Md's current at the three corners (table below).

- Negative conductance. Each pair side carries 22 uA with a gm of 279 uS at tt, so the cell shows about -gm/2, or -139 uS, between the tank nodes. The worst band state (C1 21.5 pF, C2 15 pF) peaks at 53.5 kohm, a loss conductance of 18.7 uS, which gives a ratio of 7.4.
- Amplitude. The pair switches the tail current, so the differential peak is about (2/pi) I_T R_p, 1.53 V for 45 uA into 53.5 kohm. The bench reads 1.49 V at that state at tt.
- Supply current. The loads carry 44 uA, A1 22 uA (Md's 11 uA among it) and the reference 5 uA, about 71 uA against 400 uA.
- Node capacitance. Cb puts 161 fF on each tank node in the differential mode, and the devices and sense strings about 90 fF more.
- Sense strings. At 11.8 Mohm each, the two strings load the tank with 23.6 Mohm differentially, against the 53.5 kohm of the link.

Operating point
~~~~~~~~~~~~~~~

From ``signoff sim signoff/oscillator_core.toml operating_point --schematic --samples 0``, run on 2026-12-21 with the sizing of commit 26041da. The link is in place and the cell does not oscillate, since the bench has no kick.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank common mode
     - pgate
     - tail
     - A1 tail node
     - Load, each
     - Md
     - A1 output side
     - A1 tail
     - avdd current
   * - tt (3.3 V, 27 C)
     - 1.4981 V
     - 1.809 V
     - 0.435 V
     - 0.354 V
     - 22.11 uA
     - 10.96 uA
     - 10.96 uA
     - 21.91 uA
     - 71.14 uA
   * - slow (ss, 3.0 V, 125 C)
     - 1.4942 V
     - 1.551 V
     - 0.473 V
     - 0.378 V
     - 22.03 uA
     - 11.00 uA
     - 11.04 uA
     - 21.87 uA
     - 71.14 uA
   * - fast (ff, 3.6 V, -40 C)
     - 1.5008 V
     - 2.103 V
     - 0.417 V
     - 0.345 V
     - 22.11 uA
     - 10.86 uA
     - 10.86 uA
     - 21.95 uA
     - 71.20 uA

At slow, Md's current is 0.4 percent below that of A1's output side, which is junction leakage at 125 C.

While oscillating, the tail node dips and the tank nodes rise. With 5 pF from tank_p to ground at slow and the 12 MHz state, nearly all of the swing lands on tank_n (design review R10). The oscillation bench then reads a tail minimum of 0.283 V and 0.365 V from avdd to the higher tank peak, against budgets of 0.4 V and 0.5 V, and the amplitude is still 1.20 V (``signoff run``, 2026-12-22, below). No row holds the 14 MHz state with ground capacitance, and there the same case is tighter. The deck of that run at slow with C1 17.3 pF, C2 5 pF and 5 pF on one tank node (run outside signoff on 2026-12-21) reads a tail minimum of 0.171 V and 0.237 V of load headroom, as the review found. The tail then leaves saturation at the trough of each cycle, but the amplitude is still 1.345 V and the common-mode error -24 mV.

CMFB and its compensation
-------------------------

The loop runs from the tank common mode through Rs1 and Rs2 to cm_sense, through A1 into Md, and back through the loads. pgate is a low-impedance node, so the loop has two poles of its own. One is the tank common mode, which only the cell's capacitance, Cb and any capacitance to ground hold, because L1 and C1 carry no common-mode current. That capacitance runs from about 0.6 pF with nothing added to about 10.6 pF with 5 pF on each node, so this pole moves by a factor of almost 20. The other is cm_sense.

Cs returns to vcm_ref rather than to avss, for start-up. Returned to avss, Cs starts discharged, so cm_sense sits far below vcm_ref after the supply ramp, A1 is railed and the loads pull the tank common mode to about 3 V. The loop only closes once cm_sense has charged through the sense strings, about 5.9 Mohm into 20.5 pF. A 200 us start-up run at tt with Cs on avss read a t90 of 86.5 us, over the 50 us of the startup_time row, and held the amplitude at about 0.56 V for the first 60 us. Returned to vcm_ref, cm_sense follows vcm_ref up the ramp, A1 starts balanced, and the same run reads 9.4 us (scratch runs of 2026-12-22, the start-up deck lengthened to 200 us). vcm_ref is an AC ground to the loop just as avss is, so the loop gain and every other row are unchanged (section Results). A source impedance R on vcm_ref adds a pole at 1/(2 pi R Cs) to the loop, and below 5 kohm it costs under 5 degrees at the highest crossover, 140 kHz, so the port table asks for that.

The sense network is a lag-lead. Cs sets a pole at 1/(2 pi (Rs/2)(Cs + 2 Cb)), about 1.3 kHz, and Cb across each string sets a zero at 1/(2 pi Rs Cb), about 88 kHz. Above the zero the network passes 2 Cb/(Cs + 2 Cb), about 0.015. The zero lies below the crossover that 10 pF of ground capacitance gives, which keeps the margin at the loaded end. The small high-frequency gain keeps the loop gain at 13 MHz below -20 dB with nothing added. Both ends are needed because the margin falls as the tank capacitance grows, while the loop gain at 13 MHz is highest with none.

Two effects of the first sizing are worth noting.

- With 1 Mohm strings and 50 fF across them, as in the plan, the zero sits at 3.2 MHz and returns little phase at the 0.3 MHz crossover that 5 pF per node gives. A linear model of that loop gave 20 to 24 degrees with 5 or 10 pF of ground capacitance, close to the 30 degrees estimated in design review R9. Raising the strings to 11.8 Mohm moves the zero to 88 kHz, with a Cb small enough for row 6.
- A1's tail first shared the gate of the tail mirror. The pair's source node follows the tank common mode and couples through the mirror's gate-drain capacitance into ibias, and from there into A1's tail current, a path that bypasses cm_sense. At the first sizing, with 305 fF across each string, it held the loop gain at 13 MHz at -17.6 dB at tt, and doubling Cs left it at -15.7 dB. A 2.95 Mohm gate resistor Rf with the gate capacitance of A1's tail filtered that path at about 0.2 MHz and brought the gain down to -24.3 dB.
- a1_bias is a high-impedance node, and a few fF from the tank reach A1's tail through it (design review R13). On the fast cmfb_loop deck with 5 pF on both tank nodes, 2 fF from each tank node to a1_bias took the loaded margin from 66.9 to 51.1 degrees. Cf from a1_bias to avss mends it, but Rf and Cf also delay A1's tail current at power-up, and with 2.95 Mohm and 5 pF the start-up bench ended with the common mode about 600 mV off. Rf is therefore one 40 um segment, about 0.3 Mohm, and Cf is 2.53 pF. Schematic runs of 2026-12-22 gave 68.9 degrees with no coupling and 67.3 degrees with 2 fF per node, and start-up in 9.3 to 9.7 us. ``tests/test_bias_coupling.py`` plants 2 fF per node on the schematic at fast with 5 pF on both nodes and asks for 55 degrees or more. Its run of 2026-12-22 reads 68.70 degrees with no coupling, 67.14 degrees with 2 fF and 60.57 degrees with 10 fF per node.

The cmfb_loop bench (section Benches) reads the loop gain with a double-injection probe between the joined drains of A1's output side and pgate, with the link in place. The table is from ``signoff run signoff/oscillator_core.toml -j 5 -v`` on 2026-12-22 (section Results), on the extracted cell. The loop gain at DC is 33.0 dB at tt, 28.5 dB at slow and 35.5 dB at fast, whatever the ground capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - cground_p, cground_n
     - Unity gain
     - Phase margin
     - Loop gain at 13 MHz
   * - tt
     - 0, 0
     - 68.9 kHz
     - 118.5 degrees
     - -28.7 dB
   * - tt
     - 5 pF, 0 and 0, 5 pF
     - 57.4 kHz
     - 93.5 degrees
     - -41.8 dB
   * - tt
     - 5 pF, 5 pF
     - 48.1 kHz
     - 79.1 degrees
     - -44.4 dB
   * - slow
     - 0, 0
     - 27.6 kHz
     - 111.0 degrees
     - -30.5 dB
   * - slow
     - 5 pF, 0 and 0, 5 pF
     - 26.9 kHz
     - 101.5 degrees
     - -42.7 dB
   * - slow
     - 5 pF, 5 pF
     - 25.8 kHz
     - 93.0 degrees
     - -44.5 dB
   * - fast
     - 0, 0
     - 139.3 kHz
     - 119.5 degrees
     - -27.3 dB
   * - fast
     - 5 pF, 0 and 0, 5 pF
     - 89.9 kHz
     - 83.8 degrees
     - -40.9 dB
   * - fast
     - 5 pF, 5 pF
     - 69.7 kHz
     - 68.9 degrees
     - -44.2 dB
   * - tt, 40 samples
     - 0, 0
     - 61.1 to 74.1 kHz
     - 116.8 to 119.6 degrees
     - -29.1 to -28.5 dB

The least margin is at fast with 5 pF on both nodes, 13.9 degrees above the 55 of the specification, and the highest loop gain at 13 MHz is at fast with no ground capacitance, 7.3 dB under the -20 dB of our own row cmfb_gain_13mhz. The schematic with the same Rf and Cf reads 68.7 degrees and -24.4 dB there (``signoff run``, 2026-12-22, before the layout). The extracted tank nodes carry some 160 fF more each, which lowers the tank common-mode pole, so the loop gain at 13 MHz falls by 2.9 dB while the margin holds. Ground capacitance lowers the margin and the loop gain at 13 MHz together, because it lowers the tank common-mode pole, so the two rows bind at opposite ends of the range. In the extracted cell 5 pF on tank_p alone and on tank_n alone agree within 0.003 dB at 13 MHz and to every printed digit of the margin. The sizing probe of 2026-12-21, a script of its own with the same probe on a sweep from 10 Hz, gave the same margins to 0.1 degree and unity-gain frequencies within 0.1 kHz on the schematic of that day.

The loop is slow, with unity gain at 27 to 140 kHz, so the common mode still settles while the oscillation bench measures, over its last 100 cycles, which end at 20 us (section Extraction). A 60 us run at slow on the first drawing showed how far it had settled at 30 us. With no ground capacitance it read -9.3 mV at 30 us and -7.9 mV at 60 us, and with 5 pF on tank_p -14.6 mV and -8.5 mV. The shorter run reads the common mode further from vcm_ref still, by up to 7.2 mV at slow, on the safe side of the row.

Benches
-------

The benches are Jinja2 decks in benches/oscillator_core, rendered by ``python -m pistil.benches`` into build/benches/oscillator_core with the link netlist of templates/link. signoff runs each at every corner and sample and supplies the models, vdd, c1, c2, cground_p and cground_n.

- admittance. The CMFB sets the operating point through a 10 H inductor between the tank nodes, and 0.5 V of AC drives each node in antiphase through 1 F. A 0 V source in series with each pin reads its current. gneg_ratio is the least of -Re(Y_d) at 12, 13 and 14 MHz, Y_d being half the difference of the pin currents over the difference of the node voltages, divided by the largest loss conductance of the band's link states. The bench finds that conductance itself, as 1/max\|Z_link\| of each state on a 1 kHz grid from 10 to 16 MHz. The states are the c1 and c2 values of the specification's frequency_band row, read by the renderer. cnode_p_ff and cnode_n_ff are Im(I/V)/omega of each pin at 13 MHz.
- oscillation. The Table I link with C1 and C2 from the parameters c1 and c2, 0 or 5 pF from each tank node to ground, and a 10 uA, 50 ns current pulse into tank_p at 100 ns. The transient runs 30 us with a 2 ns largest step. The figures come from the last 100 whole cycles before the final rising zero crossing of the differential voltage. freq_mhz is from interpolated crossings, vdiff_peak_v is half the peak-to-peak differential voltage, cm_error_mv is the mean common mode less vcm_ref, and idd_ua is the mean avdd current, ibias included. The bench also prints tail_min_v and load_headroom_v. If the last crossing comes more than three periods before the end of the run, the oscillation has stopped, and the bench prints no figure, so every row of the run fails.
- operating_point. The operating point with the link in place, with each device group's current read by instance name, so it runs on the schematic only. No row uses it.
- startup. The oscillation bench's link and kick, but avdd, ibias and vcm_ref ramp together from zero over 1 us, and the kick comes 100 ns after the ramp. The transient runs 40 us. The final amplitude is half the peak-to-peak differential voltage over the last 100 whole cycles, found as in the oscillation bench, and t90_us is the first time from the start of the ramp at which the differential voltage reaches 90 percent of it. The bench also prints final_cm_deviation_mv, the mean common mode of the final window less vcm_ref. A final window whose common mode lies outside the common_mode row (-75 to 75 mV) has not settled, and the bench then prints no t90_us, as it does for an oscillation that stops.
- pushing. Three runs of the oscillation bench in one deck, at avdd of 3.0, 3.3 and 3.6 V. The row sets these supplies itself, so the corner gives process, temperature and resistor and capacitor models, and its vdd does not apply. Each run writes v(tank_p), v(tank_n) and v(avdd) to a raw file in the run folder (pushing_3v0.raw and so on), and the bench's post script, ``python -m pistil.frequency``, reads them with spicelib. It finds every rising zero crossing of the differential voltage from the cubic through the two samples on each side, and takes each frequency over the last 100 whole cycles, as the oscillation bench does. The runs are ordered by their own v(avdd), not by file name. pushing_pct is 100 (f(3.6 V) - f(3.0 V)) / f(3.3 V), and the three frequencies are printed as well. The crossings are read in full precision because meas keeps 7 digits of each time, which limited the earlier in-deck figure to about 2.6e-4 percent, the same size as the cell's pushing. A run whose last crossing lies more than three periods before its end has stopped, and the script then prints no figure and exits 1. It does the same for fewer than 101 crossings, a window that starts in the first half of the run, a cycle more than 10 percent off the mean period, a peak swing that falls by more than 10 percent from the first half of the window to the second (a ringing tank that no longer oscillates), a supply that moves by over 1 uV, a count of raw files other than three, two runs at one supply, and a raw file that is missing, garbled or not a transient.
- proof. A command, ``python -m pistil.proof``, that runs the cell with the link at a calibration C2 of 10 pF and at the planted C2 with the oscillation bench's kick and window and a 0.5 ns step, and inverts the two frequencies with eq. 7 and eq. 8 to c2_error_pct (doc/proof.rst).
- cmfb_loop. pgate is no port of the cell and RC extraction splits it into pieces, so this bench is a command, ``python -m pistil.cmfb_loop``, that signoff runs once for each corner, sample and ground combination. It reads the cell's netlist that signoff hands it, moves the drain of every device of A1's output side (the pair's model, gate on vcm_ref and one channel terminal on pgate or one of its pieces) to a new node a1_out, and makes a1_out and pgate ports of the cell. It exits with an error unless it moved exactly as many drains as params/oscillator_core.toml gives A1 fingers per side (two), because a probe at one finger of two reads (T/2)/(1+T/2) in place of T (design review R8). Its deck places a 0 V source from a1_out to pgate and a current source into a1_out and runs one AC sweep for each injection, from 1 Hz to 1 GHz at 100 points per decade. The loop gain T follows from Tian's double-injection formula, and the deck writes it to a raw file in the run folder, which the command reads with spicelib. pm_deg is the least of 180 degrees plus the phase of T over every 0 dB crossing, ugf_mhz the highest crossing, gain_13mhz_db the gain at 13 MHz and dc_gain_db the gain at 1 Hz. A loop under 0 dB at 1 Hz, one whose phase there lies 90 degrees or more from zero (a positive loop) and one still above 0 dB at 1 GHz print no figure, and the bench fails.

The known-answer tests of the two measuring benches are in ``tests/test_oscillator_benches.py``. The admittance bench reads a stand-in cell of 123 fF and 234 fF to ground, 45 fF between the nodes and a -345 uS conductance as 18.473 against 18.4732 by hand, with the tank loss conductance computed apart from ngspice by ``pistil.link`` (18.6757 uS, the deck 18.6762 uS on its 1 kHz grid). The same cell with +345 uS reads -18.473, and the node figures read 213.1 fF and 323.8 fF against 213 fF and 324 fF. Two stand-ins whose conductance falls or rises with frequency put the least value at 14 MHz and at 12 MHz in turn. The oscillation bench reads a sine stand-in of 13.07 MHz, 1.234 V differential peak and 23.4 mV of common-mode offset as 13.06999899 MHz, 1.2339995 V and 23.4 mV, with each node taking the larger swing in turn. With pgate held at AC ground by 1 F to avdd, the real cell at tt reads the same gneg_ratio (7.427249) and node capacitance (244.6723 fF) to seven digits, because the drive is purely differential and pgate carries 1.2e-17 of the tank swing. These figures are from the test run of 2026-12-21.

The loop bench's own tests are in ``tests/test_cmfb_loop.py``. The splice is run on the rendered schematic, where it follows Xa1_pair into a copy of the a1_pair subcircuit that takes a1_out as one more port and moves the two fingers on pgate and nothing else. It is also run on a flat schematic, on a netlist written in the shape of an RC extraction, with continuation lines, pieces of pgate and vcm_ref and one finger's drain listed as its source, and on the drawn block and pair_nmos as ``signoff extract`` writes them with resistance at test time, where the two drains it moves are pieces named after labels (design review R12). It refuses no finger found, one or three found, a netlist without the cell or its .ends, a device with three nodes, an unreadable line, a drain net present only as pieces and a name a1_out already in use. A behavioural two-pole loop, 100/((1 + s/2 pi 10 kHz)(1 + s/2 pi 1 MHz)), reads 52.558 degrees at 786.09 kHz against 52.558 degrees at 786.11 kHz from the closed form, and the same loop with its sign flipped is refused as positive. The two-path loop of design review R8, 4/(jx(1 + jx)) with f0 = 1 MHz, reads 28.02 degrees at x = 1.879 with both fingers joined, as the closed form gives. On the real cell at tt, the spliced reading equals that of a probe drawn into the schematic at the joined node (117.981 degrees, 69.555 kHz, -26.526 dB at 13 MHz, the test editing the two XA1R lines by name), and a splice of one finger alone reads (T/2)/(1 + T/2) of it to 0.5 percent up to 1 MHz, stays under 0 dB and is refused. The start-up measure reads a stand-in envelope A(1 - exp(-(t - t0)/tau)) as t0 + tau ln 10 within the bounds that the 2 ns step and half a period allow, and the first crossing of an envelope that dips and rises again. It withholds the figure when the final common mode is 1 mV outside the common_mode row and prints it 1 mV inside. The pushing measure reads stand-ins whose frequency moves by +1 and -0.05 percent per volt as 0.59999997 and -0.030000012 percent against 0.6 and -0.03, and one of 1e-3 percent per volt as 6.0006e-4 percent against 6e-4, 0.01 percent of itself off (``tests/test_startup_pushing.py``). Its crossing search finds the zero crossings of a sine sampled at uneven steps of 0.5 to 2 ns within 1e-14 s, where straight-line interpolation errs by up to about 2 ps (``tests/test_frequency.py``). These figures are from the test runs of 2026-12-22.

Layout
------

.. image:: oscillator_core_layout.png
   :alt: Oscillator core layout, metal and via layers, Cs and Cf on the left, the channel of buses, the column of matched cells on the tank axis and Rf on the right

``python -m pistil.block_layout params/oscillator_core.toml build/cells/oscillator_core.spice build/mag build/gds`` (``make layouts``) places the primitive cells from the [layout] table of params/oscillator_core.toml and routes them in the block's own top cell, which it writes as Magic Tcl. The picture shows the metal and via layers of build/gds/oscillator_core.gds, rendered by ``$PYTHON_EXE -m pistil.picture build/gds/oscillator_core.gds doc/oscillator_core_layout.png --width 600 --height 1000`` on 2026-12-23. This is the second drawing. The first one, one column of cells beside one channel of buses, is described in this note as of commit b80afb9 and compared in the table below.

Floorplan
~~~~~~~~~

Every matched cell is centred on the tank axis, from the top: the loads (mirror_pmos, with its own n-tap ring), the pair, Cb (cap_array, the two halves cross-coupled on one common centroid), the sense strings (res_string, Rs1 and Rs2 interleaved as one string pair with end dummies), the tail, A1's pair and A1's tail. A matched pair is never split across the axis, because its centroids would then lie tens of um apart (design review R17). Cs and, below it, Cf stand left of the column, and Rf stands right of the bottom cells. Cs is drawn as two columns of eight units, so that it is as tall as the column.

Only the tank wiring is mirrored about the axis:

- Each matched cell with a tank port brings tank_p out on its left side and tank_n on its right, at mirrored places. The pair has d1 and g2 on the left and d2 and g1 on the right, mirror_pmos has out on the left and out2 on the right, Cb's top plates leave from the two upper units of its core, and the second sense string runs from the right, so that r2p lies one segment pitch from the mirror image of r1p. These are the ``right`` and ``both`` fields of params/primitives.toml (doc/primitives.rst).
- The tank_p bus runs 25.5 um left of the axis and the tank_n bus 25.5 um right of it, on met4, both from the top edge down to the lowest tank stub. Each has a ground bus beside it on its outer side, avss on the left and a strap tied to the top of the block's ring on the right.
- A port that has a spine on both sides of a matched cell (the pair's source, the loads' reference and source) gets a mirror image of its stub on the right, which ends where its bus would be. pgate, the second bus of the channel, also has an image on the right over the tank span, fed by the loads' image stub. So both tank stubs run beside the same wires of the same nets.
- Every other bus runs in one channel left of the tank_p bus, from the axis outward: avss, pgate, tail, cm_sense, avdd, vcm_ref, ibias, a1_tail and a1_bias, 0.6 um wide at a 1.2 um pitch. A port that is not a tank port reaches its bus on a met3 stub, and a cell's ring port slides along its ring to the first height that no other stub uses.

What the first drawing got right is kept. a1_bias is the bus farthest from the tank, and its stubs (A1's tail, Cf and Rf) lie far below the lowest tank stub, so the netlist holds no capacitance from either tank node to a1_bias (design review R13). Rf is a string of its own in its own p-tap ring. The inner nets that a bench or the splice reads (pgate, tail, a1_tail, a1_bias and cm_sense) are labelled on their buses in the top cell (R14). mirror_pmos keeps its reference track between its two output tracks. The block has its own closed p-tap ring round everything, tied to avss at the top and the bottom of the avss bus, and ``make check-guard-rings`` checks it with every primitive's ring. tank_p, tank_n and avdd leave on met4 at the top edge, and ibias, vcm_ref and avss at the bottom.

The centroid check (``make check-centroids``) lists the sense strings and Cb as matched groups of two, with spreads of 0.0 nm, beside the pair, the loads, the tail and A1's pair.

Figures
~~~~~~~

From ``signoff run signoff/oscillator_core.toml -j 4 -v`` on 2026-12-23 (commit c93f01c), drc, lvs and pex pass on the RC netlist (section Extraction). LVS matches 131 devices and 6 ports, each device with its size. The first drawing's figures are from the signoff run of 2026-12-22 on its capacitance-only extraction. The coupling rows are ``python -m pistil.tank_wiring``, which ``make checks`` runs on the RC netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - First drawing
     - Second drawing
   * - Area (oscillator_core.area_um2)
     - 77784 um2, 137.5 um by 565.7 um
     - 38167 um2, 150.2 um by 254.1 um
   * - Wiring capacitance, every net (oscillator_core.wiring_fF)
     - 1845.1 fF
     - 1806.4 fF
   * - Wiring capacitance on tank_p, tank_n
     - 108.7, 113.1 fF
     - 66.1, 69.6 fF
   * - Between tank_p and tank_n
     - 42.9 fF
     - 11.5 fF
   * - tank_p, tank_n to pgate
     - 5.3, 4.1 fF
     - 4.95, 4.47 fF
   * - tank_p, tank_n to cm_sense
     - 8.5, 8.8 fF
     - 9.49, 9.19 fF
   * - tank_p, tank_n to tail
     - 5.1, 8.1 fF
     - 6.10, 9.41 fF
   * - tank_p, tank_n to a1_bias
     - none
     - none
   * - Tank nodes at tt, admittance bench
     - 407.7, 404.5 fF
     - 334.1, 332.4 fF (1.7 fF apart)
   * - Node difference by the tank wiring check (differential mode)
     - +3.67 fF
     - +1.68 fF

The cells now fill about two thirds of the area, against a third in the first drawing. The tank wiring is shorter and the two tank buses stand 51 um apart instead of side by side, so each tank node carries some 43 fF less wiring, 31 fF of it the coupling to the other node, which the antiphase drive counts twice.

Our own extraction checks
~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m pistil.tank_wiring NETLIST`` reads the signed-off netlist, groups every piece of a net under its name and fails when either tank node couples more than 2 fF in total to a1_bias (design review R13), or when the two tank nodes differ by more than 2 fF in the admittance bench's differential mode. The bench holds the common mode, so its two node figures differ by the common-mode current that each coupling hands back into both nodes. The check therefore weights each coupling as the bench sees it: the other tank node twice, tail half on each node, pgate three times on its own node and minus twice on the other (the loads mirror Md at 2:1), and the rest once. A 1.5 fF capacitor planted from tank_p to a1_bias in a copy of the extracted netlist reads exactly 1.5 fF more on tank_p and nothing more on tank_n. On the first drawing's netlist the check read +3.67 fF where the admittance bench read +3.18 fF on the same netlist, while the plain wiring sums read -4.37 fF. The residual of 0.49 fF is mostly the loads' mirror, which returns 1.78 rather than 2 at 13 MHz (``signoff sim`` of the admittance bench and ``tests/test_tank_wiring.py``, runs of 2026-12-23 on the first drawing).

On the second drawing's RC netlist the check reads +1.68 fF and the admittance bench +1.74 fF at tt (334.10 and 332.36 fF, signoff run of 2026-12-23), inside the check's 2 fF but not the 1 fF that the plan sets as the goal. The largest term is pgate, 0.48 fF more on tank_p, which counts five times. That coupling lies inside mirror_pmos, whose extraction alone holds 3.68 fF from out to ref and 3.20 fF from out2 to ref (doc/primitives.rst). Of its diffusion tracks, out lies nearest the fingers and out2 between ref and s. A scratch copy that took the reference finger's drain up to its gate track, so that no reference strip crosses the out track, still read 3.63 and 3.22 fF and failed DRC on met1 spacing (2026-12-23), so that crossing is not the cause, and the cause is not found yet. The tank wiring of the block itself is mirrored (section Floorplan). The goal stands open in signoff/pending.

Extraction
~~~~~~~~~~

The block is signed off on its own RC netlist, build/extracted/oscillator_core_rc.spice, which signoff takes through ``extracted`` in signoff/oscillator_core.toml and checks against the schematic and Magic's capacitance. ``make extractions`` builds it with ``python -m pistil.rc_netlist``, from the block's GDS, the schematic and the parameter sets, so every fault that patches the layout, the schematic or the sizing rebuilds it in its own copy (design review R18). Magic extracts the flattened block with its resistance extraction (``extresist``), and the reduction then joins every piece of avss into the one node avss and every piece of avdd into avdd, and drops each resistor whose ends then sit on one supply. Every other resistor is kept. Magic's ``extresist ignore`` and ``include`` left the supply resistors in place in a scratch run of 2026-12-22, so the reduction is our own, and ``tests/test_rc_netlist.py`` checks on the drawn block that no resistor has both ends on one supply, that the kept resistors are exactly Magic's resistors off the supplies and that every capacitor of Magic's RC output is present.

Magic's RC output counts every coupling capacitor twice, once between the two nets and once more from each net's pieces to the substrate, because its resistance extraction moves each coupling to the substrate as well. The reduction therefore scales the capacitors of each pair of nets to that pair's value in Magic's capacitance-only extraction of the same run, and restores the pairs that the RC output lost (44 on this drawing). Every pair then equals the capacitance-only extraction within rounding (1806.4 fF against 3981.1 fF in the raw RC output). One piece of each net keeps the plain net name, so that the benches and the splice of the cmfb_loop bench still find tail, pgate and the rest.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Magic's resistors, raw
     - 58,650: 53,830 on avss, 2,450 on avdd, 283 on each tank net
   * - RC netlist
     - 131 devices, 2,370 resistors, 3,249 capacitors, 1806.4 fF
   * - ``make extractions`` (Magic and the reduction)
     - 15 s
   * - ``signoff extract``, capacitance only
     - 4 s
   * - One tt oscillation deck of 20 us, capacitance only
     - 41.5 s; 13.301233 MHz, 1.810047 V, -8.07 mV
   * - The same deck on the RC netlist
     - 55.3 s; 13.301127 MHz, 1.809433 V, -7.97 mV

The two decks are the tt oscillation deck of the signoff run of 2026-12-23 (commit c93f01c), run with ngspice on one thread each in two scratch folders at once, while other signoff runs loaded the machine, so the times are long but their ratio of 1.33 holds. Wire resistance moves the frequency by -8 ppm and the amplitude by -0.03 percent. The first drawing's raw RC extraction held 67,613 resistors on avss, most of them along the sides of its long ring, and 1,758 off the supplies.

IR drop on the supplies
^^^^^^^^^^^^^^^^^^^^^^^

The signed-off RC netlist holds avss and avdd as one node each, which is safe only while the wiring drop is small. The core draws about 72 uA from its supplies. On avss the tail mirror returns 50 uA (45 uA of tail and the 5 uA reference) and A1's tail 22.5 uA. On avdd the loads and Md draw about 56 uA and the sense side of A1 about 11 uA. Each source or drain reaches its pin through the finger's via1, a met2 track along the row, the cell's met1 spine, the via stack at the port's label, a met3 stub and the met4 bus of the net. The two worst paths are the far finger of the tail mirror's upper row (its track joins the spine through a via1 at each end of 9.6 um of met1) and the far finger of M4 on the loads' single row. On avss the pin is at the bottom edge, 35 um below the mirror's stub, and on avdd it is at the top edge, 15 um above the loads' stub.

The hand calculation takes 0.125 ohm per square for met1 and met2, 0.047 ohm per square for met3 and met4, 4.5 ohm per via1 cut, 3.41 ohm per via2 or via3 cut, 9.3 ohm per mcon and 185 ohm (n+) or 585 ohm (p+) per licon, from the Magic technology file of the sky130A PDK (extract section, style ngspice), the same values that the extraction uses. Every via of these stacks is a single cut in the GDS. The track term sums each segment's current, with 2.5 uA per mirror unit and 11.25 uA per load finger. The contact term assumes that the current spreads evenly over the finger's licons. The operating point is ngspice ``op`` at tt (3.3 V, 27 C, 5 uA into ibias, vcm_ref 1.5 V, with the nominal link of the operating-point bench) on the full RC netlist, and the figure is the largest |V(piece) - V(pin)| over all 33,570 avss pieces and all 1,524 avdd pieces.

.. list-table::
   :header-rows: 1

   * - Term
     - avss, far finger of M0 (upper row)
     - avdd, far finger of M4
   * - Bus, met4 0.6 um
     - 2.38 ohm at 50 uA and 0.40 ohm at 72.5 uA, 0.148 mV
     - 1.17 ohm at 67.5 uA, 0.079 mV
   * - Via3 at the bus
     - 3.41 ohm, 0.171 mV
     - 3.41 ohm, 0.192 mV
   * - Stub, met3 0.4 um
     - 0.63 ohm (5.4 um), 0.032 mV
     - 2.10 ohm (17.9 um), 0.118 mV
   * - Via2 at the label
     - 3.41 ohm, 0.171 mV
     - 3.41 ohm, 0.192 mV
   * - Spine, met1 0.32 um, and its two via1
     - 12.74 ohm at 25 uA, 0.319 mV
     - none (the track meets the via2)
   * - Track, met2 0.32 um, to the far tap
     - 22.0 ohm, 10 taps, 0.305 mV
     - 7.96 ohm, 5 taps, 0.275 mV
   * - Via1 of the finger
     - 4.5 ohm, 0.011 mV
     - 4.5 ohm, 0.051 mV
   * - Wiring, pin to the finger's met1, by hand
     - 1.155 mV
     - 0.906 mV
   * - Contacts and met1 strip of the finger, by hand
     - 19.3 ohm (11 licon), 0.048 mV
     - 44.2 ohm (14 licon), 0.497 mV
   * - Pin to source, by hand
     - 1.20 mV
     - 1.40 mV
   * - Operating point, full RC netlist, largest piece
     - 1.171 mV (avss__t160, source of that finger)
     - 3.031 mV (avdd__t9, source of that finger)

On avss the two figures agree within 3 percent. The operating point lies slightly lower because 3.9 uA of the 71.3 uA return through the block's own ring to its tie beside the pin. On avdd the wiring agrees within 2 uV at the foot of the finger's contacts (0.908 mV in the operating point), but the operating point puts another 2.12 mV inside the finger. Magic attaches each device terminal at one point of the contact stripe and carries the current along that stripe of p+ diffusion (224 ohm per 0.34 um) to the licons. In the device the current crosses the whole 5 um channel edge, so by hand that step is the 44 ohm above, not the 190 ohm of the extraction. The A1 paths are smaller. By hand, A1's tail reaches 0.44 mV at its far tap (0.50 mV at a source in the operating point), and the sense side of A1, fed through 217 um of the avdd bus, reaches 0.43 mV (0.59 mV at a drain).

The same ``op`` on the signed-off netlist, with each supply one node, reads a tail current of 44.216 uA against 44.229 uA on the full netlist (0.03 percent) and a tank common mode of 1.49826 V against 1.49960 V (1.3 mV). The common mode moves because A1's tail sources sit about 0.5 mV nearer avss than the sources of the mirror's reference fingers. A1's tail current is therefore 0.6 percent higher (22.050 against 21.918 uA), and the excess flows in the sense side, since Md's current is held by the loads. The 1.3 mV shift is small against the 75 mV of the common_mode row. Every figure is from runs of 2026-12-23 on the second drawing (commit c93f01c) at tt.

.. code-block:: shell

   .venv/bin/python -m pistil.rc_netlist build/gds/oscillator_core.gds oscillator_core \
       build/cells/oscillator_core.spice build/scratch/oscillator_core_rc_full.spice \
       --join avss --join avdd --every-supply-resistor
   ngspice -b op.sp    # 13.7 s on one thread, 0.5 s on build/extracted/oscillator_core_rc.spice

The deck op.sp includes the tt kit files that tests/test_bias_coupling.py lists, the netlist under test, ``.option klu`` and the sources and link of build/benches/oscillator_core/operating_point.sp, with ``set num_threads=1``, ``op`` and ``write op.raw``. It is a scratch deck and is not committed. It saves the drain current of every MOS. The node voltages are read from op.raw with spicelib. On the full netlist ngspice converges only after true gmin stepping, and the reduced netlist converges directly.

Transients and CI time
^^^^^^^^^^^^^^^^^^^^^^

A signoff run of the core holds 91 transients: 67 oscillation runs (49 at tt, of which 40 are mismatch samples, and 9 at each of slow and fast), 9 pushing runs in three decks, 3 start-up runs and 12 in the six proof decks. The fault copies add 15 more: 3 oscillation runs for opened_sense_resistor and 12 proof runs for swapped_inversion. The oscillation, pushing and proof transients were 30 us long and now stop at 20 us (``pistil.benches.TRANSIENT``). The window is the last 100 cycles, 7.1 to 8.3 us across the band, and the slowest start-up after extraction reaches 90 percent of its swing at 10.4 us, so the window starts after 11.7 us. The start-up bench keeps its own 40 us.

To show that the shorter run reads the same figures, the whole spec of the RC netlist was run at both lengths: ``signoff run signoff/oscillator_core.toml --only spec -j 3`` with the transients at 30 us in a copy of the project, and the signed-off run below at 20 us, both of 2026-12-23. ``python -m pistil.window_study signoff/oscillator_core.limits.toml signoff/oscillator_core.toml --before A --after B`` compares every figure at tt, slow and fast with a tenth of its row's window (max less min). All 87 figures with a window pass, and so do the 200 mismatch samples with ``--samples``. The largest moves are below.

.. list-table::
   :header-rows: 1

   * - Row, where
     - 30 us
     - 20 us
     - Move, share of a tenth of the window
   * - common_mode_band, slow, C1 21.5 pF, C2 15 pF
     - -9.80 mV
     - -17.05 mV
     - 0.48
   * - common_mode, slow
     - -8.46 mV
     - -11.83 mV
     - 0.22
   * - c2_inversion, slow, 5 pF
     - +0.621 %
     - +0.638 %
     - 0.04
   * - amplitude_band, slow, C1 17.3 pF, C2 15 pF
     - 1.5306 V
     - 1.5272 V
     - 0.02
   * - supply_pushing, slow
     - 0.00203 %
     - 0.00216 %
     - 0.01
   * - frequency_band, any state
     - 
     - 
     - under 0.001

The common mode moves most, because the CMFB loop is slow (unity gain at 27 to 140 kHz) and still settles during the window. The shorter run reads it further from vcm_ref, on the safe side. Every other figure moves by a few percent of a tenth or less.

.ci/run on a fresh clone of commit 371ca19 on two cores (``taskset -c 0,1``, ``env -i`` and an empty HOME, 2026-12-23) passed in 4085 s, past the 60 minutes. The core's spec check took 1984 s, with the oscillation runs at 29.8 s each on average and the proof's commands at 195 s, and its faults 1483 s, nearly all of it the twelve proof transients of swapped_inversion, which signoff runs one after another in the fault's copy. pytest took 441 s. The same deck took 18.0 s on the capacitance-only netlist and 29.7 s on the RC netlist, one at a time on a quiet core, so wire resistance costs 65 percent of every transient. The proof now runs at a 1 ns step instead of 0.5 ns (doc/proof.rst, Time step), which moves c2_error_pct by 0.15 points at most. .ci/run on a fresh clone of commit 3c52c54, in the same way, then passed in 2776 s: the core's spec check 1575 s (oscillation runs 27.4 s each on average, proof commands 105 s), its faults 748 s and pytest 330 s. That is within the hour, but past the 40 minutes that leave the read-out OTA room. The largest items left are the 67 oscillation transients, 65 percent dearer on the RC netlist, and the twelve proof transients of swapped_inversion, run one after another.

Results
-------

From ``signoff run signoff/oscillator_core.toml -j 4 -v``, run on 2026-12-23 at commit c93f01c on the RC netlist of the second drawing (section Extraction), with the transients at 20 us. Each cell gives the least and greatest figure at that corner. The band rows span the four band states, and amplitude_ground, cmfb_phase_margin_loaded and cmfb_gain_13mhz the four ground combinations. The last column is the least and greatest figure over the three corners of the first drawing, signed off on its capacitance-only extraction with 30 us transients (``signoff run``, 2026-12-22). cmfb_gain_13mhz is a row of our own in signoff/oscillator_core.toml, and startup_time and supply_pushing are stretch rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - 40 samples at tt
     - First drawing, capacitance, three corners
   * - negative_conductance
     - 3 or more
     - 7.37
     - 5.68
     - 9.23
     - 7.25 to 7.46
     - 5.72 to 9.33
   * - supply_current
     - 0 to 400 uA
     - 71.57
     - 71.54
     - 71.63
     - 70.04 to 73.05
     - 71.54 to 71.62
   * - amplitude
     - 1.0 to 2.5 V
     - 1.809
     - 1.768
     - 1.816
     - 1.765 to 1.848
     - 1.770 to 1.817
   * - amplitude_band
     - 1.0 to 2.5 V
     - 1.491 to 1.941
     - 1.462 to 1.893
     - 1.497 to 1.948
     -
     - 1.466 to 1.948
   * - amplitude_ground
     - 1.0 to 2.5 V
     - 1.220 to 1.491
     - 1.181 to 1.462
     - 1.227 to 1.497
     -
     - 1.192 to 1.501
   * - frequency_band
     - 12 to 14 MHz
     - 12.107 to 13.896
     - 12.103 to 13.890
     - 12.110 to 13.900
     -
     - 12.094 to 13.886
   * - common_mode
     - -75 to 75 mV
     - -7.97
     - -11.83
     - -1.66
     - -18.23 to 2.17
     - -8.41 to -1.69
   * - common_mode_band
     - -75 to 75 mV
     - -10.54 to -7.31
     - -17.05 to -11.92
     - -2.59 to -1.45
     -
     - -9.72 to -1.15
   * - cmfb_phase_margin, _mismatch
     - 55 deg or more
     - 119.5
     - 111.6
     - 120.3
     - 117.9 to 121.2
     - 111.0 to 119.5
   * - cmfb_phase_margin_loaded
     - 55 deg or more
     - 80.3 to 119.5
     - 93.8 to 111.6
     - 70.2 to 120.3
     -
     - 68.9 to 119.5
   * - cmfb_gain_13mhz
     - -20 dB or less
     - -43.7 to -29.0
     - -43.6 to -30.7
     - -43.6 to -27.5
     -
     - -44.5 to -27.3
   * - tank_capacitance_p
     - 0 to 600 fF
     - 334.1
     - 355.6
     - 314.2
     - 330.3 to 337.5
     - 387.4 to 429.7
   * - tank_capacitance_n
     - 0 to 600 fF
     - 332.4
     - 354.0
     - 312.3
     - 328.8 to 336.0
     - 383.9 to 426.8
   * - c2_inversion
     - -2 to 2 %
     - -0.191 to +0.654
     - -0.179 to +0.638
     - -0.199 to +0.665
     -
     - -0.192 to +0.649
   * - startup_time (stretch)
     - 0 to 50 us
     - 9.62
     - 10.38
     - 8.87
     -
     - 8.84 to 10.42
   * - supply_pushing (stretch)
     - -0.05 to 0.05 %
     - -0.00024
     - 0.00216
     - -0.00034
     -
     - -0.00036 to 0.00190

Every row is met on the RC netlist at every corner, sample, band state and ground combination, and no row needed a change of the layout. c2_inversion in this table is from the proof's earlier 0.5 ns step. At its 1 ns step it reads -0.154 to +0.514 percent (doc/proof.rst). Each tank node carries about 73 fF less than in the first drawing, and the two nodes are 1.7 fF apart at tt, against 3.2 fF. The frequency band keeps 103 kHz at the 12 MHz state and 100 kHz at the 14 MHz state, against 94 and 114 kHz in the first drawing, because the lighter tank raises every frequency. The common-mode figures lie further from vcm_ref than in the first drawing, because the 20 us run ends before the slow CMFB loop has settled as far (section Extraction), and the loaded margin gains 1.2 degrees from the lighter tank. The oscillation bench reads every frequency about 0.23 percent low from its 2 ns step, as the pushing paragraphs below explain, so the true margin at the 12 MHz end is some 28 kHz larger.

The pushing table below is from a schematic run of the same command (``-j 5``) on 2026-12-22, with the earlier Rf of 2.95 Mohm and no Cf, when the pushing bench joined the signoff configuration. signoff judges supply_pushing like every other row, at each corner's process, temperature and resistor and capacitor models. The frequencies below are the post script's output in each run folder of that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 3.0 V
     - f at 3.3 V
     - f at 3.6 V
     - pushing_pct (-0.05 to 0.05 %)
   * - tt (27 C)
     - 13.3133525 MHz
     - 13.3133154 MHz
     - 13.3133005 MHz
     - -0.00039046
   * - slow (ss, 125 C, high R and C)
     - 13.3090590 MHz
     - 13.3091057 MHz
     - 13.3091925 MHz
     - 0.00100343
   * - fast (ff, -40 C, low R and C)
     - 13.3171817 MHz
     - 13.3171441 MHz
     - 13.3171276 MHz
     - -0.00040585

The cell sits some 50 times inside the row at every corner. The old in-deck measure gave -0.0004 percent at tt, which agrees within its 2.6e-4 percent resolution. Its slow and fast figures were taken with typical resistors and capacitors and are not comparable.

A second simulation bounds the figure's own error. The tt deck of that run was run again outside signoff, with ngspice in a scratch folder and the time step halved (tran 0.5n 30u 0 1n). pushing_pct then read -0.00039697 percent, 6.5e-6 percent (under 2 percent of the figure) from the 2 ns run, while each of the three frequencies rose by 23.2 kHz. That shift is the trapezoidal rule's frequency error on the tank, a fraction (omega h)^2 / 12 low, which gives 31.0 kHz at 2 ns and 7.8 kHz at 1 ns, so 23.3 kHz between them. It is common to the three supplies and cancels in pushing_pct. The same error means that the oscillation bench, with the same 2 ns step, reads every frequency about 0.23 percent low (about 32 kHz at 14 MHz), which this change leaves as it is.

Faults
------

The faults are patches in tests/faults that signoff plants in a copy of the project, where it builds the layouts, schematics, benches and the RC netlist again (design review R18). Each names the row or check that must catch it. The figures are from ``signoff run signoff/oscillator_core.toml -j 4 -v`` on 2026-12-23 (commit c93f01c), on the RC netlist of the second drawing, where every fault entry was run. Once, in a copy of the project built by hand with undersized_pair applied and ``make layouts schematics benches extractions``, the RC netlist held the 12 pair fingers at 0.42 um / 2 um, so a fault copy simulates its own patched netlist.

- undersized_pair cuts each finger of pair_nmos from 5 um / 1 um to 0.42 um / 2 um in the parameter set, so the schematic and the layout shrink together. gneg_ratio falls to 0.848 at slow and 1.697 at fast, and spec:negative_conductance catches it at all three corners.
- removed_sense_bypass leaves Cb out of the schematic and out of the layout's column. With 5 pF on both tank nodes the margin falls to 42.2 degrees at fast, and spec:cmfb_phase_margin_loaded catches it (four of the twelve runs under 55 degrees).
- opened_sense_resistor moves the tank_p end of Rs1 onto a net of its own, rsp_open, in the schematic and in the layout, where the pad of r1p reaches a bus of its own in the channel. The common-mode error is then -23.2 mV at tt, -20.6 mV at slow and -7.5 mV at fast, against -7.97, -11.83 and -1.66 mV for the intact cell, so spec:common_mode does not catch it. L1 shorts the tank nodes at DC, so Rs2 alone still senses the true common mode (design review R2). The miss is listed in signoff/pending.
- shorted_tank draws a met1 strap in the block's top cell from the pair's d1 spine (tank_p) to its d2 spine (tank_n), in the lane below the pair's lowest wires. LVS fails with "the ports tank_p and tank_n are shorted". Magic's resistance extraction of the shorted layout stops with a crash (exit -11), and in the run above that made the fault's build fail, which is no catch. lvs reads the layout alone, so this fault's copy now builds the layouts without the RC netlist. In .ci/run of commit 3c52c54 it fails LVS with the same message.
- deleted_guard_ring draws the block without its own p-tap ring. The primitives keep theirs, and ``make check-guard-rings`` prints "no guard ring" for oscillator_core alone and exits non-zero.
- swapped_inversion exchanges C1 and C2 inside ``invert_c2`` alone. At the proof's 1 ns step the planted 5 pF comes back 6.57 percent high (6.70 percent at 0.5 ns in the run above), and spec:c2_inversion catches it at every corner (.ci/run of commit 3c52c54, doc/proof.rst).
- cut_spacing is the primitives' fault of the same name: two via1 cuts 0.15 um apart on the ring of every array primitive. Inside the block, DRC fails on via.2 at five places, one in each transistor primitive.

The primitives' own faults (signoff/primitives.toml) build the primitive cells alone (``make primitive-layouts``) and deleted_guard_ring there runs ``make check-primitive-rings``. Without their rings the cells shrink, and the block's router then found two stubs too close, which stopped the build of the block in that copy.
