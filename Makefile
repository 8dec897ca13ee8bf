# Jamtic build, simulation and test targets

PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/jamtic.toml
CORNER ?= tt

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
SPICE_CELLS := $(filter-out jamtic,$(basename $(notdir $(wildcard spice/*.spice))))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(XSCHEM_CELLS) $(SPICE_CELLS)))

.PHONY: all cells sim long test signoff pending clean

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

sim: cells
	signoff sim $(CONFIG) transfer --corner $(CORNER)

# a bench over the 30-minute run limit, outside CI: make long BENCH=inl CORNER=tt
long: cells
	$(PYTHON) tools/long_config.py
	signoff sim build/long.toml $(BENCH) --corner $(CORNER) --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
