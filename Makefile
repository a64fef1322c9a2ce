# alongcal: build the netlists, run the typical corner, run the tests.
#   make          netlist every cell and run the whole modulator at the typical corner (mod_dc)
#   make cells    netlist the xschem leaf cells into build/cells/
#   make test     what CI runs: the model's tests, then the whole sign-off run
# signoff (the project's sign-off tool) must be on PATH; only SIGNOFF PASS is signed off.

SHELL      := /bin/bash
PDK        ?= ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_SPICE := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
CONFIG     := signoff/alongcal.toml

.PHONY: all cells typical test clean
all: typical

cells: $(CELL_SPICE)

# xschem needs a ~/.xschem folder and stumbles when many start at once: give it a home of its
# own under build/ and keep its undo buffer in memory.
build/cells/%.spice: cells/%.sch | build/xhome/.xschem
	@mkdir -p build/cells
	HOME=$(CURDIR)/build/xhome PDK=$(PDK) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subckt for $*"; rm -f $@; exit 1; }

build/xhome/.xschem:
	mkdir -p $@

typical: cells
	signoff sim $(CONFIG) mod_dc --corner tt

test: cells
	python3 -m pytest -q model/tests
	signoff run $(CONFIG)

clean:
	rm -rf build
