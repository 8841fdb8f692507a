# ============================================================================
# Makefile  netlists, layouts, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := primitives pump demod
RCFILE  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Every schematic of a cell; LAYOUTS empty builds every layout of thinring.cells
LAYOUTS   ?=
SCHEMATIC := $(patsubst xschem/%.sch,build/spice/%.spice,$(wildcard xschem/*.sch))
TESTBENCH := $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/*_tb.sch))

export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
export OMP_NUM_THREADS := 1

.PHONY: all build netlists benches layouts signoff test unit clean

all: build signoff

build: netlists benches layouts

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# xschem wants a .xschem folder in HOME, so it gets one of its own here
netlists: $(SCHEMATIC)

build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/spice build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(RCFILE) \
	    --tcl 'set undo_type memory; set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(CURDIR)/build/spice $<
	@grep -q '^\.subckt $*\b' $@ || { echo "error: $@ holds no subcircuit $*"; rm -f $@; exit 1; }

# Testbenches are plain decks, with the cells' symbols found in xschem/
benches: $(TESTBENCH)

build/benches/%.spice: benches/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/benches build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(RCFILE) \
	    --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(CURDIR)/build/benches $<
	@grep -q '^\.control' $@ || { echo "error: $@ holds no control script"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts:
	$(PYTHON) -m thinring.cells $(LAYOUTS)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# Every configuration runs, and the target fails if any of them failed
signoff: build
	@failed=""; for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

unit:
	$(PYTHON) -m pytest -q

test: unit build signoff

clean:
	rm -rf build
