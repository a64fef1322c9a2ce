# -----------------------------------------------------------------------------
# Makefile    Netlists, the typical run and the tests of alongcal
# -----------------------------------------------------------------------------
#   make             netlist every cell and run the whole modulator at typical (mod_dc_short)
#   make cells       netlist the xschem leaf cells into build/cells/
#   make schematics  rewrite the five cells still written by cells/gen/
#   make test        what CI runs: the script and model tests, then the whole sign-off run
# signoff (the project's sign-off tool) must be on PATH; only SIGNOFF PASS is signed off.

SHELL      := /bin/bash
PDK        := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_SPICE := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
CONFIG     := signoff/alongcal.toml

.PHONY: all cells schematics check-schematics typical test clean
all: typical

cells: $(CELL_SPICE)

# xschem needs a ~/.xschem folder and stumbles when many start at once: give it a home of its
# own under build/ and keep its undo buffer in memory.
build/cells/%.spice: cells/%.sch cells/%.sym | build/xhome/.xschem
	@mkdir -p build/cells
	HOME=$(CURDIR)/build/xhome PDK=$(PDK) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subckt for $*"; rm -f $@; exit 1; }

build/xhome/.xschem:
	mkdir -p $@

# bias, bootsw, cf1, dac1 and tgate are still written by cells/gen/; the other cells are drawn.
GENERATORS := cells/gen/int1_cells.py cells/gen/tgate_cells.py cells/gen/bias.py

schematics:
	for g in $(GENERATORS); do python3 $$g || exit 1; done

# The committed schematics are what their generators write.
check-schematics:
	rm -rf build/gen && mkdir -p build/gen
	for g in $(GENERATORS); do CELLS_OUT=build/gen python3 $$g || exit 1; done
	for f in build/gen/*; do cmp $$f cells/$$(basename $$f) || { echo "cells/$$(basename $$f) differs from what its generator writes"; exit 1; }; done
	@echo "schematics: $$(ls build/gen | wc -l) files equal to their generators' output"

typical: cells
	signoff sim $(CONFIG) mod_dc_short --corner tt

test: check-schematics cells
	python3 -m pytest -q model/tests tests
	signoff run $(CONFIG)

clean:
	rm -rf build
