Central primitives
==================

The oscillator core stands on two matched structures, the cross-coupled nfet pair and the tail mirror. Both are built from nfet_g5v0d10v5 fingers that Magic's device generator draws (``magic::gencell``, one nf=1 device per finger, no device-level ring). pistil places the fingers in a common-centroid pattern, routes them on a two-layer grid and closes a p+ tap ring round the whole cell. The parameter set is params/primitives.toml, and the same set renders the schematics from templates/primitives.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Pattern (row 0 above row 1)
     - Ports
   * - pair_nmos
     - A and B, 4 fingers of 5 um / 1 um each
     - ``D A B B A D`` / ``D B A A B D``
     - d1 d2 g1 g2 s b
   * - mirror_nmos
     - R (2 units) and O (18 units) of 4 um / 4 um, ratio 1:9
     - ``D O O O O R O O O O O D`` / ``D O O O O O R O O O O D``
     - ref out s b
   * - guard_ring
     - none, a bare p+ tap ring with a 6 um by 6 um opening
     - none
     - ring

D is a dummy finger whose gate, source, drain and body are all tied to b. The reference of the mirror has two units, because a single unit cannot share the centroid of nine output units. The two reference units sit at the centre of the array, point-symmetric about it.

Layout
------

Each row has a gate channel above it and a diffusion channel below it. Every channel holds one met2 track per net, 0.32 um wide on a 0.7 um pitch. Gate contacts rise on met1 to their track and source and drain strips drop on met1 to theirs, each with one via1. The tracks of a net are joined by a met1 spine on the left of the array, and each spine carries the port label. The b tracks run out to the ring on both sides.

The ring is 0.6 um of p+ tap (mvpsubdiff) with licon, li, mcon and met1 all round, drawn in the cell's own top cell with at least 1.2 um of clearance to the array. It is the substrate contact of the cell, so the net b is the ring.

Fingers are separate devices with 1 um of clear diffusion between them, so no diffusion is shared. This costs area, but every finger has the same surroundings, and LVS sees plain parallel devices.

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

Figures
-------

The rows of our own configuration (signoff/primitives.toml) are measured on the extracted netlists at tt, slow and fast, and over 40 mismatch samples at tt. The benches are benches/primitives/mirror.sp (5 uA into ref, out held at 0.5 V, the tail node's voltage in the core) and benches/primitives/pair.sp (each side diode-connected at 22.5 uA for the offset, and each side servoed to 22.5 uA with 1.5 V from drain to source for gm).

.. list-table:: ``signoff run signoff/primitives.toml -v`` (2026-12-21, signoff 1.6c)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - 40 samples, worst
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
     - 8.666 (range 8.666 to 9.221)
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
     - 6.68 (range -5.70 to 6.68)

.. list-table:: Area and wiring from the same run
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
   * - pair_nmos
     - 592.5
     - 47.6
   * - mirror_nmos
     - 1673.9
     - 114.5
   * - guard_ring
     - 57.3
     - 0

Each measurement was held once against a known answer at schematic level. The mirror bench gives exactly 9 with out held at v(ref). The pair offset is zero without mismatch, and a 5 percent current step on one side reads -4.07 mV against -dI/gm = -4.01 mV. The gm figure (272.3 uS at tt on the schematic) agrees with a DC finite difference (272.3 uS) and with ngspice's own gm summed over the four fingers (272.6 uS).

The guard_ring cell has no device, and signoff's LVS refuses a schematic with no device. That item stands in signoff/pending with a tool: reason, and tests/test_layout.py stands in for it: Magic extracts the cell to a single port and no device, and the ring is checked closed and contacted from the GDS.
