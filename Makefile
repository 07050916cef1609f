PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
PARAMS := params/primitives.toml
PRIMITIVES := pair_nmos mirror_nmos guard_ring
CONFIGS := primitives oscillator_core readout_ota

GDS := $(PRIMITIVES:%=build/gds/%.gds)
CELLS := $(PRIMITIVES:%=build/cells/%.spice)
SOURCES := $(wildcard pistil/*.py) $(PARAMS)

.PHONY: all venv layouts schematics signoff test clean link-forms link-report link-benchmark

all: layouts schematics signoff

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

layouts: $(GDS)

$(GDS) &: $(SOURCES) $(VENV)/.done
	$(PYTHON) -m pistil.layout $(PARAMS) build/mag build/gds $(PRIMITIVES)

schematics: $(CELLS)

$(CELLS) &: $(SOURCES) $(wildcard templates/primitives/*.j2) $(VENV)/.done
	$(PYTHON) -m pistil.schematic $(PARAMS) build/cells

# Every configuration runs even when one fails; OPEN and PASS exit 0.
signoff: layouts schematics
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
