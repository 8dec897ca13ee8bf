# Jamtic build, simulation and test targets

PYTHON ?= python3
XSCHEM ?= xschem
CONFIG := signoff/jamtic.toml
CORNER ?= tt

# The measurement code runs in its own virtual environment, because the system Python may be
# externally managed. Its bin leads PATH, so the post scripts that signoff starts use it too.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
SPICE_CELLS := $(filter-out jamtic,$(basename $(notdir $(wildcard spice/*.spice))))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(XSCHEM_CELLS) $(SPICE_CELLS)))

.PHONY: all cells deps sim long test mutants signoff pending clean distclean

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

# pinned Python packages
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -x $(VENV)/bin/python3 || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

sim: cells deps
	signoff sim $(CONFIG) transfer --corner $(CORNER)

# a bench with a 240-minute limit, outside CI: make long BENCH=inl CORNER=ss
long: cells deps
	python3 tools/long_config.py $(BENCH)
	signoff sim build/long.toml $(BENCH) --corner $(CORNER) --samples 0

test: deps
	python3 -m pytest -q tests

# Every deliberate bug in tests/mutants must make a unit test fail. Each is applied to a copy
# of the measurement code and its tests, never to the tree. Not part of CI.
mutants: deps
	@for bug in tests/mutants/*.patch; do \
	  copy=$$(mktemp -d); \
	  cp -r jamtic_meas tests tools $$copy; \
	  patch -s -d $$copy -p1 < $$bug || { rm -rf $$copy; exit 1; }; \
	  if (cd $$copy && python3 -m pytest -q -x -p no:cacheprovider tests > pytest.log 2>&1); then \
	    echo "$$bug: every test passed"; rm -rf $$copy; exit 1; \
	  fi; \
	  echo "$$bug: $$(grep -m1 '^FAILED' $$copy/pytest.log)"; \
	  rm -rf $$copy; \
	done

signoff: cells deps
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# keeps the Python environment, which distclean removes as well
clean:
	@if [ -d build ]; then find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +; fi

distclean:
	rm -rf build
