# Jamtic build, simulation and test targets

PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/jamtic.toml
CORNER ?= tt

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
SPICE_CELLS := $(filter-out jamtic,$(basename $(notdir $(wildcard spice/*.spice))))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(XSCHEM_CELLS) $(SPICE_CELLS)))

.PHONY: all cells deps sim long test signoff pending clean

all: cells

cells: $(CELL_NETLISTS)

# xschem in batch needs a ~/.xschem folder, and undo in memory when runs start together
build/cells/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/cells/%.spice: spice/%.spice
	@mkdir -p $(@D)
	cp $< $@

# Python packages of the measurement code, installed only when one is missing
deps:
	@$(PYTHON) -c 'import numpy, scipy, pytest, matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sim: cells deps
	signoff sim $(CONFIG) transfer --corner $(CORNER)

# a bench with a 240-minute limit, outside CI: make long BENCH=inl CORNER=ss
long: cells deps
	$(PYTHON) tools/long_config.py $(BENCH)
	signoff sim build/long.toml $(BENCH) --corner $(CORNER) --samples 0

test: deps
	$(PYTHON) -m pytest -q tests

signoff: cells deps
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
