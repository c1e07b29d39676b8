# TROVA build: cell netlists, logic, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := trova_tgate trova_tie trova_cdac trova_cdacp trova_dacdrv trova_comparator trova_srlatch
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# xschem needs a private home with a .xschem folder, or some runs exit with no netlist
XSCHEM_HOME := $(CURDIR)/build/home

.PHONY: all netlists logic levels levels_gates datasheet test clean
all: netlists logic layout flow

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< </dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

include flow/flow.mk
include logic/logic.mk
include sweeps/sweeps.mk
include layout/layout.mk

# main job: the eight levels at the typical corner
levels: all
	signoff sim signoff/trova.toml adc_levels --corner tt

# the eight levels with the logic as kit gates at ff_hot, beside adc_levels' Icarus logic
levels_gates: all
	signoff sim signoff/trova.toml adc_levels_gates --corner ff_hot --out build/levels_gates

# the datasheet's results table and plots, from the last sign-off run of
# trova.toml, make linearity and make mismatch
datasheet: layout
	$(PYTHON) doc/datasheet.py

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
