PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
PARAMS := params/primitives.toml
PRIMITIVES := pair_nmos mirror_nmos guard_ring pair_pmos mirror_pmos cascode_nmos cascode_pmos cap_array res_string \
	a1_pair a1_tail bias_resistor filter_cap bias_cap \
	ota_pair ota_bias ota_fold ota_cascode_p ota_trim cmfb_diode a2_pair a2_load a2_tail \
	casn_source casn_diode casp_sink casp_diode ota_sense ota_sense_cap buffer_cin buffer_cf buffer_rb
BLOCK := params/oscillator_core.toml
OTA := params/readout_ota.toml
LINKS := params/links.toml
CONFIGS := primitives oscillator_core readout_ota

GDS := $(PRIMITIVES:%=build/gds/%.gds)
CELLS := $(PRIMITIVES:%=build/cells/%.spice)
BLOCK_CELL := build/cells/oscillator_core.spice
BLOCK_GDS := build/gds/oscillator_core.gds
BENCH_DECKS := $(addprefix build/benches/oscillator_core/,admittance.sp oscillation.sp operating_point.sp startup.sp pushing.sp)
OTA_CELLS := build/cells/readout_ota.spice build/cells/readout_buffer.spice
OTA_DECKS := $(addprefix build/benches/readout_ota/,openloop.sp commonmode.sp input_load.sp operating_point.sp)
RC_NETLIST := build/extracted/oscillator_core_rc.spice
# The tank wiring check reads the signed-off netlist unless pointed elsewhere
EXTRACTED ?= $(RC_NETLIST)
SUPPLIES := avss avdd
SOURCES := $(wildcard pistil/*.py) $(PARAMS)

.PHONY: all venv layouts primitive-layouts schematics benches extractions checks check-guard-rings check-primitive-rings check-centroids check-tank-wiring \
	signoff test clean \
	link-forms link-report link-benchmark

all: layouts schematics benches checks signoff

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

layouts: $(GDS) $(BLOCK_GDS)

# The primitives alone, for the primitives' own faults
primitive-layouts: $(GDS)

$(GDS) &: $(SOURCES) $(VENV)/.done
	$(PYTHON) -m pistil.layout $(PARAMS) build/mag build/gds $(PRIMITIVES)

$(BLOCK_GDS): $(GDS) $(BLOCK_CELL) $(BLOCK)
	$(PYTHON) -m pistil.block_layout $(BLOCK) $(BLOCK_CELL) build/mag build/gds

schematics: $(CELLS) $(BLOCK_CELL) $(OTA_CELLS)

$(CELLS) &: $(SOURCES) $(wildcard templates/primitives/*.j2) $(VENV)/.done
	$(PYTHON) -m pistil.schematic $(PARAMS) build/cells

$(BLOCK_CELL): $(SOURCES) $(BLOCK) $(wildcard templates/primitives/*.j2 templates/blocks/*.j2) $(VENV)/.done
	$(PYTHON) -m pistil.block $(BLOCK) $(PARAMS) build/cells

$(OTA_CELLS) &: $(SOURCES) $(OTA) $(wildcard templates/primitives/*.j2 templates/blocks/*.j2) $(VENV)/.done
	$(PYTHON) -m pistil.block $(OTA) $(PARAMS) build/cells

benches: $(BENCH_DECKS) $(OTA_DECKS)

$(BENCH_DECKS) &: $(SOURCES) $(BLOCK) $(LINKS) signoff/oscillator_core.limits.toml $(wildcard benches/oscillator_core/*.j2 templates/link/*.j2) $(VENV)/.done
	$(PYTHON) -m pistil.benches $(BLOCK) $(PARAMS) $(LINKS) signoff/oscillator_core.limits.toml build/benches/oscillator_core

$(OTA_DECKS) &: $(SOURCES) $(OTA) signoff/readout_ota.limits.toml $(wildcard benches/readout_ota/*.j2) $(VENV)/.done
	$(PYTHON) -m pistil.benches $(OTA) $(PARAMS) signoff/readout_ota.limits.toml build/benches/readout_ota

# Magic's wire resistance, with the pieces of each supply joined into one node
extractions: $(RC_NETLIST)

$(RC_NETLIST): $(BLOCK_GDS) $(BLOCK_CELL) $(BLOCK) $(SOURCES) $(VENV)/.done
	$(PYTHON) -m pistil.rc_netlist $(BLOCK_GDS) oscillator_core $(BLOCK_CELL) $@ $(SUPPLIES:%=--join %)

# OWN LAYOUT CHECKS
checks: check-guard-rings check-centroids check-tank-wiring

check-guard-rings: $(GDS) $(BLOCK_GDS)
	$(PYTHON) -m pistil.rings $(PARAMS) $(GDS) $(BLOCK_GDS)

check-primitive-rings: $(GDS)
	$(PYTHON) -m pistil.rings $(PARAMS) $(GDS)

check-centroids: $(GDS)
	$(PYTHON) -m pistil.centroid $(PARAMS) build/mag $(PRIMITIVES)

check-tank-wiring: $(EXTRACTED) $(VENV)/.done
	$(PYTHON) -m pistil.tank_wiring $(EXTRACTED)

# Every configuration runs even when one fails; OPEN and PASS exit 0.
signoff: layouts schematics benches extractions
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

test: $(VENV)/.done
	$(PYTHON) -m pytest -q

# The forms are committed; run this after changing pistil/derive_link.py.
link-forms: $(VENV)/.done
	$(PYTHON) -m pistil.derive_link pistil/link_forms.py

link-report: $(VENV)/.done
	$(PYTHON) -m pistil.link_check --report doc/link_check.rst

link-benchmark: $(VENV)/.done
	$(PYTHON) benches/link/benchmark.py

clean:
	rm -rf build
