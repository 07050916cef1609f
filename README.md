# pistil

pistil is a Python library of SKY130 thick-oxide layout primitives (nfet_g5v0d10v5 and pfet_g5v0d10v5 pairs, mirrors and cascodes, cap_mim_m3_1 arrays, res_xhigh_po strings and guard rings) and of the analog blocks built from them. The first blocks are the core of a wireless capacitive interrogator, after "A Low-Power, Wireless, Capacitive Sensing Frontend Based on a Self-Oscillating Inductive Link" (Schormans, Valente and Demosthenous): a cross-coupled 5 V negative-conductance oscillator core with tail bias and CMFB, and a fully differential folded-cascode read-out OTA.

Every primitive is drawn by Python that writes Magic Tcl around the kit's device generators, and its schematic is a Jinja2 SPICE template rendered from the same parameter set (params/primitives.toml).

## Getting started

On a fresh machine, from the repository root:

```
make
make test
```

`make` sets up a virtual environment in .venv, builds every layout (build/mag, build/gds), schematic (build/cells), bench deck (build/benches) and the oscillator core's RC netlist (`make extractions`, build/extracted) from source, runs our layout checks (`make check-guard-rings` and `make check-centroids` on every primitive, doc/primitives.rst, and `make check-tank-wiring` on the core's RC netlist), and runs `signoff run` on every configuration in signoff/. `make primitive-layouts` and `make check-primitive-rings` build and check the primitive cells alone, for the primitives' own faults. `make test` runs pytest, including the ngspice AC check of the link inversion and the known-answer cases of the oscillator core benches.

The oscillator core (doc/oscillator_core.rst) names its primitives and its floorplan in params/oscillator_core.toml. Its schematic is rendered from templates/blocks by `python -m pistil.block`, its layout is placed and routed from the primitive cells by `python -m pistil.block_layout`, and its benches are rendered from benches/oscillator_core by `python -m pistil.benches`, all through `make`. signoff judges its rows on our own RC netlist, which `python -m pistil.rc_netlist` writes from Magic's resistance extraction with each supply joined into one node, and `python -m pistil.tank_wiring` checks the tank nodes' coupling on the same netlist. `python -m pistil.window_study` compares the spec figures of two signoff runs (values.csv) with a tenth of each row's window, as for the transient length in the design note. `$PYTHON_EXE -m pistil.picture GDS PNG` renders a layout's metal and via layers with KLayout's Python module, as for the picture in the design note. The CMFB loop bench is a command that signoff runs itself, `python -m pistil.cmfb_loop`, because it splices its probe into the netlist that signoff hands it. The pushing bench writes its transients to raw files in the run folder, and its post script, `python -m pistil.frequency`, reads the crossings from them with spicelib. The proof bench (doc/proof.rst) is a command as well, `python -m pistil.proof`: it runs the cell with the link at a calibration C2 of 10 pF and at the planted C2, and inverts the two frequencies with `pistil.link` to the C2 that row c2_inversion judges. While designing, `signoff sim signoff/oscillator_core.toml oscillation --schematic --samples 0` prints every figure of a bench at each corner.

The read-out OTA (doc/readout_ota.rst) names its primitives in params/readout_ota.toml. `python -m pistil.block` renders two cells from it, readout_ota and readout_buffer (the OTA with its Cin, Cf and Rb), and `python -m pistil.benches` renders its benches from benches/readout_ota without a link file, both through `make`. The open-loop bench's post script is `python -m pistil.openloop`, and its cmfb_loop bench is the core's splice command given the OTA's parameter file. Neither cell is laid out yet, so signoff holds the OTA's rows to its schematic.

The link math (`pistil.link`, doc/link.rst) has three targets of its own. `make link-report` runs the AC check and writes doc/link_check.rst, `make link-forms` derives the forms with sympy into pistil/link_forms.py, and `make link-benchmark` times `invert_c2` against scipy root finding. The two generated files are committed.

## Tools

The project needs these tools on PATH, and .ci/run installs any that are missing:

| tool | used for |
| --- | --- |
| `signoff` | sign-off: DRC in Magic and the KLayout deck, LVS, extraction and the specification rows |
| Magic | layout generation through the kit's device generators |
| ngspice | operating points and benches |
| netgen, KLayout | called by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on the list in signoff/pending, which also holds every row, cell, view and fault not built yet. The limits files signoff/*.limits.toml are locked copies of the specification and are never edited here.

The process kit is sky130A under $PDK_ROOT. Every Python package named in pyproject.toml (numpy, scipy, sympy, spicelib, Jinja2, pytest, klayout) is served by PyPI, so none stands in for another.

## Layout

| folder | holds |
| --- | --- |
| pistil/ | parameter set loaders, placement patterns, layout writer, schematic and bench renderers, link math and its AC check |
| params/ | primitive parameter set, block sizing, link values |
| templates/ | Jinja2 SPICE templates, the link netlist among them |
| benches/ | ngspice decks and their scripts |
| signoff/ | signoff configurations, limits copies, pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest, with cases/ (own inputs) and faults/ (patches); files taken from elsewhere would go to fixtures/ |

Everything made goes to build/, which is never committed.
