Primitives
==========

The oscillator core and the read-out OTA are built from matched structures: nfet and pfet pairs, mirrors, cascodes, plain transistor arrays, MIM capacitor arrays and xhigh_po resistor strings. Every device is drawn by Magic's device generator (``magic::gencell``, one nf=1 device per finger, one unit per capacitor or resistor segment, no device-level ring). pistil places the devices in a common-centroid pattern, routes them and closes a tap ring round the whole cell. The parameter set is params/primitives.toml, and the same set renders the schematics from templates/primitives.

Cells
-----

Each primitive is drawn at the size its block uses. cascode_nmos holds the read-out OTA's nfet sinks, and cascode_pmos is not used by a block yet. The read-out OTA's own cells are listed in the second table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Pattern (first row on top)
     - Ports
   * - pair_nmos
     - A and B, 4 fingers of nfet 5 um / 1 um each (M1, M2)
     - ``D A B B A D`` / ``D B A A B D``
     - d1 d2 g1 g2 s b
   * - pair_pmos
     - A and B, 2 fingers of pfet 5 um / 2 um each (M3, M4)
     - ``D A B B A D``
     - d1 d2 g1 g2 s b
   * - mirror_nmos
     - R (2 units) and O (18 units) of nfet 4 um / 4 um, ratio 1:9 (tail)
     - ``D O O O O R O O O O O D`` / ``D O O O O O R O O O O D``
     - ref out s b
   * - mirror_pmos
     - R (1 unit), O and Q (2 units each) of pfet 5 um / 2 um, ratio 1:2:2 (Md, M3, M4)
     - ``D Q O R O Q D``
     - ref out out2 s b
   * - cascode_nmos
     - G, 6 fingers of nfet 10 um / 4 um, under C, 6 fingers of 10 um / 0.5 um
     - ``D G C C G G C C G G C C G D``
     - d g_cas g s b
   * - cascode_pmos
     - G, 2 fingers of pfet 5 um / 2 um, under C, 2 fingers of 5 um / 1 um
     - ``D G C C G D``
     - d g_cas g s b
   * - cap_array
     - A and B, 2 units each of cap_mim_m3_1 6.04 um x 6.04 um (Cb of each sense string)
     - ``D D D D`` / ``D A B D`` / ``D B A D`` / ``D D D D``
     - top1 top2 bottom b
   * - res_string
     - A and B, 16 segments each of res_xhigh_po_0p35, 100 um long (Rs1, Rs2)
     - ``D`` and ``A B B A`` eight times, then ``D``
     - r1p r1n r2p r2n b
   * - guard_ring
     - none, a bare p+ tap ring with a 6 um by 6 um opening
     - none
     - ring
   * - a1_pair
     - A and B, 2 fingers of nfet 4 um / 2 um each (A1, cm_sense against vcm_ref)
     - ``D A B B A D``
     - d1 d2 g1 g2 s b
   * - a1_tail
     - A, 9 fingers of nfet 4 um / 4 um (A1's tail)
     - ``D A A A A A A A A A D``
     - d g s b
   * - bias_resistor
     - A, one segment of res_xhigh_po_0p35, 40 um long (Rf)
     - ``D A D``
     - r1p r1n b
   * - filter_cap
     - A, 16 units of cap_mim_m3_1 25 um x 25 um, 20.2 pF (Cs)
     - ``A A`` in each of 8 rows
     - top1 bottom b
   * - bias_cap
     - A, 2 units of cap_mim_m3_1 25 um x 25 um, 2.53 pF (Cf)
     - ``A A``
     - top1 bottom b

.. list-table:: Read-out OTA cells
   :header-rows: 1

   * - Cell
     - Devices
     - Pattern (first row on top)
     - Ports
   * - ota_pair
     - A and B, 4 fingers of nfet 10 um / 0.5 um each (M1, M2)
     - ``D A B B A D`` / ``D B A A B D``
     - d1 d2 g1 g2 s b
   * - ota_bias
     - R (1 unit), O (16 units) and Q (4 units) of nfet 10 um / 4 um (ibias diode, tail, fold reference)
     - ``D O O O O Q O O D`` / ``D O O Q R Q O O D`` / ``D O O Q O O O O D``
     - ref out out2 s b
   * - ota_fold
     - R (4 units), O and Q (18 units each) of pfet 10 um / 4 um (M3, M4)
     - ``D O O O O O Q Q Q Q Q D`` / ``D O O O O R R Q Q Q Q D`` / ``D Q Q Q Q R R O O O O D`` / ``D Q Q Q Q Q O O O O O D``
     - ref out out2 s b
   * - ota_cascode_p
     - A, 4 fingers of pfet 10 um / 0.5 um (M5 or M6)
     - ``D A A A A D``
     - d g s b
   * - ota_trim
     - G, 2 fingers of nfet 5 um / 1 um, under C, 2 fingers of 5 um / 0.5 um
     - ``D G C C G D``
     - d g_cas g s b
   * - cmfb_diode
     - A, 1 finger of nfet 5 um / 1 um
     - ``D A D``
     - d g s b
   * - a2_pair
     - A and B, 2 fingers of nfet 4 um / 1 um each (A2, cm_out against vocm)
     - ``D A B B A D``
     - d1 d2 g1 g2 s b
   * - a2_load
     - R and O, 2 units each of pfet 4 um / 1 um, ratio 1:1
     - ``D O R R O D``
     - ref out s b
   * - a2_tail
     - A, 4 fingers of nfet 10 um / 4 um
     - ``D A A A A D``
     - d g s b
   * - casn_source, casn_diode
     - A, 1 finger of pfet 10 um / 2 um, and of nfet 2 um / 2 um (vcasn)
     - ``D A D``
     - d g s b
   * - casp_sink, casp_diode
     - A, 1 finger of nfet 10 um / 4 um, and of pfet 1 um / 2 um (vcasp)
     - ``D A D``
     - d g s b
   * - ota_sense
     - A and B, 2 segments each of res_xhigh_po_0p35, 34 um long (Rcm1, Rcm2)
     - ``D A B B A D``
     - r1p r1n r2p r2n b
   * - ota_sense_cap
     - A and B, 2 units each of cap_mim_m3_1 2.62 um x 2.62 um, 30.7 fF per side (Ccm)
     - ``D D D D`` / ``D A B D`` / ``D B A D`` / ``D D D D``
     - top1 top2 bottom b
   * - buffer_cin
     - A, 1 unit of cap_mim_m3_1 6.92 um x 6.92 um, 100.0 fF (Cin)
     - ``A``
     - top1 bottom b
   * - buffer_cf
     - A, 1 unit of cap_mim_m3_1 9.85 um x 9.85 um, 200.0 fF (Cf)
     - ``A``
     - top1 bottom b
   * - buffer_rb
     - A and B, 2 segments each of res_xhigh_po_0p35, 68 um long (Rb)
     - ``D A B B A D``
     - r1p r1n r2p r2n b

D is a dummy whose terminals are all tied to b. In a transistor primitive b is the body and the ring, which is the substrate for nfets and the n-well for pfets. The mirrors place their reference units at the centre of the array and every output point-symmetric about it. The reference of mirror_nmos has two units, because a single unit cannot share the centroid of nine output units. In mirror_pmos the single reference unit sits at the centre of an odd row.

Cb is one 8.6 um unit per side in the core's schematic today (153.1 fF at tt). In cap_array each side is split into two 6.04 um units (153.3 fF together), so that the two capacitors can share a centroid. The core takes its Cb from this cell when it is laid out.

The last five cells are the CMFB amplifier A1 and its bias filter in the core. a1_pair is A1's input pair, with cm_sense on one side and vcm_ref on the other. Each side has two fingers, so the CMFB loop splice counts two drains on pgate. a1_tail is a cell of the array kind, one group of identical fingers with ports d, g, s and b. Its 9 units are the tail mirror's 4 um / 4 um unit, so it copies the mirror's 2-unit reference at 9:2 and each side of A1 carries the diode's current at balance. bias_resistor (Rf, ibias to a1_bias) and bias_cap (Cf, a1_bias to avss) filter A1's tail bias against tank coupling. filter_cap is Cs from cm_sense to vcm_ref, the dominant pole of the CMFB loop. The capacitances in the table follow from 2 fF/um2 over the plate grown by 0.15 um each way, 1.265 pF per 25 um unit.

A lone capacitor matches nothing, so filter_cap and bias_cap have no dummies. The parameter set allows this for cap_array alone, and every other kind keeps a dummy at each end of every row. bias_resistor is a single string too, but keeps its two dummies.

Layout
------

**Transistor arrays.** Each row has a gate channel above it and a diffusion channel below it. Every channel holds one met2 track per net, 0.32 um wide on a 0.7 um pitch. Gate contacts rise on met1 to their track and source and drain strips drop on met1 to theirs, each with one via1. The tracks of a net are joined by a met1 spine on the left of the array, and each spine of a port carries its label. A port listed in the primitive's ``right`` field has its spine right of the array instead, at the rank of the left port that it mirrors, and a port listed in ``both`` has a spine on each side, the right one labelled as well. The two channels are then equally wide, so the cell is symmetric about the array's centre. In the oscillator core the pair has d2 and g1 on the right and its source on both sides, and mirror_pmos has out2 on the right and its reference and source on both sides, so that each tank node leaves its cell at the mirror image of the other's port. Tracks and spines follow the port order, except that in a mirror with two outputs the reference sits between out and out2. In the oscillator core the reference of mirror_pmos is pgate, and in the first drawing, with out beside ref, 3.6 fF more from pgate to tank_p than to tank_n made the two tank nodes read 13.5 fF apart in the admittance bench. With the reference between the outputs, the extracted mirror_pmos alone still holds 3.68 fF from out to ref and 3.20 fF from out2 to ref (``signoff extract signoff/primitives.toml mirror_pmos``, 2026-12-23). The out track lies nearest the fingers. Taking the reference finger's drain up to its gate track, so that it crosses no output track, left 3.63 and 3.22 fF in a scratch copy, so the difference has another cause, not found yet. The b tracks run out to the ring on both sides. Fingers are separate devices with 1 um of clear diffusion between them, so no diffusion is shared. This costs area, but every finger has the same surroundings, and LVS sees plain parallel devices.

The array kind is drawn the same way, with one finger group and its spines d, g and s.

The cascode's two levels have different lengths, so each finger is centred on a column of one pitch, set by the longer finger. A gate contact's met1 wire normally runs down the finger between the two diffusion strips. On a 0.5 um gate that wire would stand 0.12 um from the strips (met1.2 asks for 0.14 um), so there it starts at the gate contact above the channel. This changes the C fingers of cascode_nmos and the short fingers of ota_pair, ota_cascode_p and ota_trim, and every cell with longer gates is drawn as before. The middle node (mid) has its own track and spine but no port. Sharing the middle diffusion between a G and a C finger is not drawn yet and stands in signoff/pending.

Two rows keep every n diffusion within 15 um of the ring's tap (LU.2). A transistor cell of more than two rows gets a tap row between every two neighbouring rows, joined to the ring's sides and contacted up to li. It carries no met1, because the spines cross it, and one between every pair of rows keeps the rows evenly spaced, so the pattern keeps its centroid. ota_bias (three rows) and ota_fold (four rows) are the first cells of the set with tap rows, so signoff now judges them. A 4-row pair_nmos, 3-row mirror_nmos, pair_pmos and cascode_nmos built from copies of the set were clean in DRC and matched in LVS (``signoff run`` with ``--only drc,lvs,pex`` on a scratch configuration, 2026-12-22), and tests/test_layout.py builds three of them and runs both layout checks on them.

**Rings.** The ring is 0.6 um of tap with licon, li, mcon and met1 all round, drawn in the cell's own top cell with at least 1.2 um of clearance to the devices. nfet, capacitor and resistor cells sit in a p+ tap ring in the substrate. pfet cells sit in an n+ tap ring, and the n-well covers the ring and everything inside it, 0.35 um past the tap (diff/tap.19 asks for 0.33 um).

**Capacitor array.** The left half of the core is mirrored, so every top plate faces the centre lines and each capacitor has one plain and one mirrored unit. The two top plates cross at the centre of the core, top1 on met4 and top2 on the same path turned a quarter, hopping over top1 on met5. The bottom plates (met3) are joined by bridges round the core and form the common port, because the tank nodes on the top plates should see the least parasitic capacitance. The gap between units is 4 um across the centre lines and 1.5 um elsewhere, which evens out the two plates' wiring. Each dummy has its plates tied together on met4 and a met3 stub down to the ring. The routing is written for this cross-coupled pair of capacitors and for a single capacitor, and any other pattern is refused.

A single capacitor (filter_cap, bias_cap) needs no crossing. Its units stand on a grid with 1.5 um between them, none mirrored. A met4 link runs down each column over the top plates to a met4 bus in the gap above the core. The bottom plates are joined by met3 bridges along each row, and between rows at the plates' far side from the links. The generator's bottom-plate strips stop short of the plate edges, which keeps the gaps between rows clear on met4.

**Resistor string.** The segments stand side by side at the generator's own 0.83 um pitch, and each string runs in series through its segments in placement order, starting at the lower head of its first segment. A string whose p end is listed in ``right`` runs from its last segment instead, so that in the sense strings r2p stands one segment pitch from the mirror image of r1p. Links between neighbouring segments run at head level, and longer links run on one met1 track beyond the heads, A above and B below. The dummy heads run out to the ring.

**Port pads.** Every capacitor and resistor cell brings its ports out to pads in one column left of its ring, where the block reaches them on met3 from the left, and the ports listed in ``right`` to a second column right of the ring. Each pad is a 1 um by 1 um met3 square, its right edge 0.8 um left of the ring's outer edge, and pad centres are at least 2 um apart. b has no pad. It is labelled on the ring's met1 on the left side, at the lowest height that is at least 2 um from every pad centre, so that a wire can leave it to the left between the pads. A cell whose pads come closer, or whose ring has no such height, is refused.

- cap_array: each top plate climbs on a via4 at the centre of its left-hand core unit and runs left on met5, over the units and the ring, to a via4 and via3 stack on its pad. bottom leaves the left bridge on met3 along the core's horizontal centre line, between the two dummies. With top2 in ``right``, as in the core's Cb, top2 leaves from the upper-right unit to the right instead, the mirror image of top1, and an unlabelled image of bottom's run and pad lies on the right, so that both top-plate pads see the same bottom wiring.
- filter_cap, bias_cap: the top bus runs left on met4 over the ring to a via3 on its pad. bottom drops from the lower-left plate into the gap below the core and runs left on met3.
- res_string, bias_resistor: each port's head takes a via1 and runs on met2 along its segment to its pad's height, then on met3 left to the pad. Pads of lower-end ports stand above the lower heads and climb from the left edge inwards, then from the right edge inwards for the pads on the right, and pads of upper-end ports stand below the upper heads and fall in the same order, so no port's met3 crosses another port's met2 and no two pads share a height. A segment too short for its pads at 2 um pitch is refused.

.. list-table:: Pads in each cell's own coordinates (um), from the build of commit c93f01c (2026-12-23)
   :header-rows: 1

   * - Cell
     - Pad column (x)
     - Pad centres (y)
     - b label centre (y)
   * - cap_array
     - -3.6 to -2.6, and 41.2 to 42.2 for top2
     - top1 21.6, top2 21.6, bottom 16.38
     - -1.5
   * - res_string
     - -3.775 to -2.775, and 30.165 to 31.165 for r2p and r1n
     - r2p -41.945, r1n -43.945, r2n -45.945, r1p -47.945
     - -54.15
   * - bias_resistor
     - -3.775 to -2.775
     - r1n 17.945, r1p -17.945
     - -24.15
   * - filter_cap
     - -3.6 to -2.6
     - top1 214.45, bottom -0.75
     - 1.25
   * - bias_cap
     - -3.6 to -2.6
     - top1 26.15, bottom -0.75
     - 1.25

Layout checks
-------------

Two properties that signoff does not judge are checked by our own commands, and ``make`` runs both on every primitive (``make checks``).

``make check-centroids`` (``python -m pistil.centroid``) flattens each cell in Magic, extracts it and reads the device lines of the .ext file. Each device is placed at the centre of its gate, body or plate, from the corner that Magic writes and the drawn length and width. MOS devices are grouped by gate, source and drain nets, capacitors by their plate nets, and resistors by their series chain. A device whose terminals are all on one net is a dummy. Every live group of one device kind must share one centroid within 10 nm, and every row (devices with the same y centre) must start and end with a dummy. A cell that the parameter set draws without dummies is let off the row ends, but only while it holds a single group, and two or more groups without dummies fail. On every primitive the spread is 0.0 nm, and every row ends in dummies except in filter_cap and bias_cap, which have none.

``make check-guard-rings`` (``python -m pistil.rings``) reads the GDS with KLayout. It checks the top cell and every sub-cell that is a primitive of the parameter set, each on its own shapes alone. A p ring is tap under psdm outside n-well, and an n ring is tap under nsdm inside n-well. The tap, li1 and met1 must each close round the cell, the licon and mcon cuts must run all round it, and every device of the cell's hierarchy and every ring of a checked sub-cell must lie inside it. A cell with no tap ring of its type prints "no guard ring". A ring in a sub-cell does not count for the cell above, so a block whose own ring is deleted fails although its primitives keep theirs.

Both commands fail on a missing or garbled input. Their cases are in tests/test_centroid.py and tests/test_rings.py.

Sizing
------

The pair is sized as in the pistil architecture (section "Oscillator core"). The mirror unit is 4 um / 4 um rather than the 4 um / 2 um start size. With 4 um / 2 um units the mirror met its ratio at the corners but missed the mismatch row, as the table below shows. The units' gate area sets the spread, and the longer unit halves its W/L, so the overdrive rises and the current spread from threshold mismatch falls. The longer unit also reduces the systematic error from the unequal drain voltages of reference (about 0.94 V) and output (0.5 V).

.. list-table:: Mirror attempts, ``signoff run signoff/primitives.toml -v`` on a copy with the unit changed (2026-12-21, signoff 1.6c)
   :header-rows: 1

   * - Unit, R:O
     - Area (um2)
     - Ratio at corners
     - Worst of 40 samples
     - mirror_ratio_mismatch
   * - 4/2, 2:18
     - 1119
     - 8.850 to 8.861
     - 8.266
     - missed, 5 samples below 8.55
   * - 4/2, 4:36
     - 1947
     - 8.866 to 8.892
     - 8.477
     - missed, 3 samples below 8.55
   * - 8/4, 2:18
     - 2253
     - 8.911 to 8.917
     - 8.711
     - met
   * - 4/4, 2:18 (chosen)
     - 1674
     - 8.874 to 8.891
     - 8.666
     - met

The limits of the new rows follow from what the core needs. A ratio error d in mirror_pmos moves A1's balance by d times 11.25 uA, which A1's input (92 uS per side at tt on the schematic) turns into about d times 122 mV of common-mode error, so 10 percent costs 12 mV of the core's 75 mV. A single 5 um / 2 um reference unit gives a ratio spread of about 2 percent (sigma) over mismatch, so a limit of 5 percent would not hold over 40 samples. The cascodes are held to 6.4 Mohm, because the read-out OTA wants 60 dB with about 314 uS of input transconductance (100 MHz into 0.5 pF), so 3.2 Mohm at its output, where the two cascodes sit in parallel.

Figures
-------

The rows of our own configuration (signoff/primitives.toml) are measured on the extracted netlists at tt, slow and fast, and over 40 mismatch samples at tt. The transistor cells are extracted with "rc", and the capacitor and resistor cells with "c". Each cell has no supply pin, so each bench holds its terminals where the core holds them. a1_pair, a1_tail, bias_resistor, filter_cap, bias_cap and every read-out OTA cell have no bench and no row of their own, so signoff judges them in drc, lvs and pex only.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Conditions
     - Figures
   * - mirror.sp
     - 5 uA into ref, out at 0.5 V, the tail node's voltage in the core
     - ratio
   * - pair.sp
     - each side diode-connected at 22.5 uA for the offset, and each side servoed to 22.5 uA with 1.5 V from drain to source for gm
     - offset_mv, gm_us
   * - pair_pmos.sp
     - one gate voltage on both sides, servoed to 45 uA in all, drains at 1.5 V
     - mismatch_pct
   * - mirror_pmos.sp
     - 11.25 uA out of ref, out and out2 at 1.5 V, source at avdd
     - ratio, ratio2
   * - cascode_nmos.sp, cascode_pmos.sp
     - gate servoed to 25 uA with the output 1.65 V from its rail, g_cas 1.8 V (nfet) or 2.1 V (pfet) from it, then held for an AC run
     - rout_mohm
   * - cap_array.sp
     - AC drive on bottom at 1 MHz, each top plate held at 1.5 V and AC ground
     - c1_ff, c2_ff, ratio
   * - res_string.sp
     - 50 mV across each string about 1.5 V, body at 0 V
     - r1_mohm, r2_mohm, ratio

.. list-table:: ``signoff run signoff/primitives.toml`` in .ci/run on a fresh clone of commit 371ca19 (2026-12-23, signoff 1.6c, on two cores), with the mirrored ports of the core's second drawing
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - 40 samples, worst (range)
   * - mirror_ratio
     - 8.55 to 9.45
     - 8.886
     - 8.874
     - 8.891
     -
   * - mirror_ratio_mismatch
     - 8.55 to 9.45
     -
     -
     -
     - 8.666 (8.666 to 9.221)
   * - pair_gm (uS)
     - 150 or more
     - 269.4
     - 208.9
     - 336.6
     -
   * - pair_offset_mismatch (mV)
     - -10 to 10
     -
     -
     -
     - -7.25 (-7.25 to 4.31)
   * - pair_pmos_mismatch (%)
     - -5 to 5
     -
     -
     -
     - 2.97 (-2.27 to 2.97)
   * - mirror_pmos_ratio, ratio2
     - 1.8 to 2.2
     - 2.017, 2.018
     - 2.004, 2.004
     - 2.036, 2.036
     -
   * - mirror_pmos_ratio_mismatch, ratio2_mismatch
     - 1.8 to 2.2
     -
     -
     -
     - 2.132 (1.942 to 2.132), 2.118 (1.925 to 2.118)
   * - cascode_nmos_rout (Mohm)
     - 6.4 or more
     - 126.5
     - 77.6
     - 184.5
     -
   * - cascode_pmos_rout (Mohm)
     - 6.4 or more
     - 30.7
     - 19.8
     - 41.2
     -
   * - cap_ratio
     - 0.995 to 1.005
     - 0.99999
     - 0.99999
     - 0.99999
     -
   * - cap_ratio_mismatch
     - 0.995 to 1.005
     -
     -
     -
     - 0.99806 (0.99806 to 1.0014)
   * - cap_top1, cap_top2 (fF)
     - 135 to 190
     - 161.3
     - 184.3
     - 140.3
     -
   * - string_r1, string_r2 (Mohm)
     - 9.5 to 14
     - 11.79
     - 13.56
     - 10.02
     -
   * - string_ratio
     - 0.98 to 1.02
     - 1.0000
     - 1.0000
     - 1.0000
     -
   * - string_ratio_mismatch
     - 0.98 to 1.02
     -
     -
     -
     - 0.9925 (0.9925 to 1.0061)

.. list-table:: Area and wiring from the same run
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
   * - pair_nmos
     - 621.7
     - 48.7
   * - pair_pmos
     - 487.6
     - 90.1
   * - mirror_nmos
     - 1673.9
     - 114.5
   * - mirror_pmos
     - 567.3
     - 106.9
   * - cascode_nmos
     - 403.7
     - 22.4
   * - cascode_pmos
     - 487.6
     - 89.8
   * - cap_array
     - 1704.3
     - 39.5
   * - res_string
     - 3817.9
     - 35.4
   * - guard_ring
     - 57.3
     - 0
   * - a1_pair
     - 403.7
     - 22.7
   * - a1_tail
     - 858.4
     - 45.2
   * - bias_resistor
     - 374.2
     - 3.4
   * - filter_cap
     - 13235
     - 1108.2
   * - bias_cap
     - 1785.8
     - 148.1

In the same run every cell was clean in DRC (Magic and the KLayout deck), every cell but guard_ring matched its schematic in LVS, and both faults were caught. cut_spacing draws two via1 cuts 0.15 um apart on each transistor cell's ring and fails drc (via.2, first reported on a1_pair). deleted_guard_ring leaves out the ring of every transistor cell, and ``make check-primitive-rings`` then prints "no guard ring". Both faults build the primitive cells alone (``make primitive-layouts``), because the shrunken cells of deleted_guard_ring leave the core's router two stubs too close. The run ended in SIGNOFF OPEN, because the LVS item of guard_ring stands open in signoff/pending. Every other group passed: drc, pex, spec and faults. lock, lef, rebuilt and goals had nothing to judge, lock because a clone in /tmp has no ../shared/lock beside it. ``signoff lock`` in the project folder passes.

The second drawing of the core changed five cells against the run of 2026-12-22: pair_nmos and mirror_pmos gained a spine channel on the right (from 592.5 and 538.8 um2), cap_array a pad column on the right and the image of its bottom run (from 1633.9 um2), res_string became 16 segments of 100 um with pads on both sides (from 4194.8 um2 and 21.8 fF, which now counts the heads of 34 segments), and filter_cap two columns of eight units (from 12936 um2). The mismatch samples of this run are other draws than those of 2026-12-22, because the cells hold more devices, so the three mismatch rows moved within their limits. Every figure at the corners is the same as before to the digits shown.

Almost all of the wiring of filter_cap and bias_cap lies between top1 and bottom (902.7 fF and 112.7 fF). Magic books metal4-over-metal3 overlap capacitance (84 aF/um2) under each unit's top-plate contact, about 51 fF for a 25 um unit, although the field there should end on the capm plate, which belongs to the capacitor. If that booking is spurious, the extracted Cs and Cf read about 4.5 percent high. It has not been checked against the kit's documentation or a field solver. cap_array carries the same booking, about 2.7 fF per 6.04 um unit, inside its cap_top1 and cap_top2 figures.

The extracted mirror_pmos reads 2.017 at tt, as the schematic does (2.018). Its systematic error comes from the drains: the reference sits 1.50 V from the source at tt and the outputs 1.80 V.

Read-out OTA cells
------------------

The eighteen cells of the read-out OTA were signed off with the rest of the library in a local run (``signoff run signoff/primitives.toml -j 4`` in the project folder, 2026-12-23, signoff 1.6c, eight cores). Every cell was clean in DRC and matched its schematic in LVS, both faults were caught, and the run ended in SIGNOFF OPEN on the LVS item of guard_ring alone. Before the gate wire was cut back on 0.5 um gates, the same run failed drc (met1.2) on cascode_nmos, ota_pair, ota_cascode_p and ota_trim, the four cells with such gates. The OTA cells have no bench yet. The OTA then moved ota_bias, cascode_nmos, a2_tail and casp_sink to a 10 um / 4 um unit and ota_fold to 10 um / 4 um (doc/readout_ota.rst, section CMFB). ``signoff run signoff/primitives.toml -j 4`` at 851f334 signed these off as well (SIGNOFF OPEN on guard_ring's LVS alone), and the table gives their area and wiring from that run, the others from the first. cascode_nmos reads 75.8, 74.2 and 78.7 Mohm at its rout row's 25 uA in the same run, where the earlier table of this note gives its first size.

.. list-table:: Area and wiring, cascode_nmos at its OTA size
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
   * - ota_pair
     - 706.5
     - 53.7
   * - ota_bias
     - 3314.6
     - 198.8
   * - ota_fold
     - 6171.1
     - 1137.6
   * - ota_cascode_p
     - 396.7
     - 72.5
   * - ota_trim
     - 340.6
     - 19.3
   * - cmfb_diode
     - 182.8
     - 6.3
   * - a2_pair
     - 318.3
     - 19.3
   * - a2_load
     - 330.7
     - 62.2
   * - a2_tail
     - 733.8
     - 30.7
   * - casn_source
     - 342.0
     - 53.6
   * - casn_diode
     - 175.7
     - 6.2
   * - casp_sink
     - 418.4
     - 11.7
   * - casp_diode
     - 183.4
     - 31.6
   * - ota_sense
     - 436.4
     - 8.9
   * - ota_sense_cap
     - 710.1
     - 17.8
   * - buffer_cin
     - 162.2
     - 10.0
   * - buffer_cf
     - 245.9
     - 16.4
   * - buffer_rb
     - 779.3
     - 8.9
   * - cascode_nmos
     - 1720.2
     - 93.3

The run takes longer with 32 cells than with 14. On four jobs four runs took 78 to 91 s against 47 to 53 s in three runs before, and on two jobs one run took 109 s against 73 s. Most of the growth is in faults (from about 21 s to 52 s), because each fault builds every primitive again (``make primitive-layouts``, 12.4 s for the 14 cells and 26.7 s for 32, one after another).

Known answers
-------------

Each measurement was held once against a known answer at schematic level, at tt.

- mirror.sp gives exactly 9 with out held at v(ref). The pair offset is zero without mismatch, and a 5 percent current step on one side reads -4.07 mV against -dI/gm = -4.01 mV. The gm figure (272.3 uS) agrees with a DC finite difference (272.3 uS) and with ngspice's own gm summed over the four fingers (272.6 uS).
- mirror_pmos.sp gives 2.000 on both outputs with the outputs held at v(ref), and 3.000 on out with a third unit added to it alone (tests/test_primitive_benches.py).
- pair_pmos.sp reads 0 without mismatch, and +40 or -40 percent with a third finger on d1 or on d2. A wider finger does not serve here, because the kit's models are binned in width.
- The cascode benches' rout agrees within 5 percent with ro_G + ro_C + (gm_C + gmb_C) ro_C ro_G from the operating point of the same run.
- cap_array.sp reads 153.2644 fF for the two units of a side against 2 fF/um2 x 2 x 6.19 um x 6.19 um, and stand-in cells of 100 fF and 50 fF read back with a ratio of 2 (tests/test_passives.py).
- res_string.sp reads 11.790415 Mohm against 11.790416 Mohm from the model's sheet resistance, effective width, heads and body-voltage factor, and stand-in strings of 10 and 5 Mohm read back with a ratio of 2.

The resistor's temperature coefficient does not reach the simulation. The kit writes the res_xhigh_po body as a voltage-dependent resistor, and ngspice drops the model's tc1 and tc2 for that kind of resistor (seen in a two-resistor deck run for this note). The real coefficient is about -0.25 percent per kelvin, so at 125 C a real string would be roughly 24 percent lower than the slow figure above, and at -40 C roughly 16 percent higher than the fast one. string_r1 and string_r2 would still lie within 9.5 to 14 Mohm, but the core's sense strings and Rf carry the same gap.

The guard_ring cell has no device, and signoff's LVS refuses a schematic with no device. That item stands in signoff/pending with a tool: reason. tests/test_layout.py extracts the cell in Magic to a single port and no device, and the ring check finds its ring closed and contacted.
