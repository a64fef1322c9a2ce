# -----------------------------------------------------------------------------
# Makefile    Netlists, the typical run and the tests of alongcal
# -----------------------------------------------------------------------------
#   make             netlist every cell and run the whole modulator at typical (mod_dc_short)
#   make cells       netlist the xschem leaf cells into build/cells/
#   make schematics  rewrite the two cells still written by cells/gen/
#   make compare-drawings  netgen: each redrawn cell against its netlist as signed off
#   make layouts     draw ota, dac1 and cf1 from layout/ into build/mag/ and build/gds/
#   make pictures    redraw doc/layout_CELL.png from those layouts
#   make crossed     each block's shortest bench at the crossed corners (outside CI)
#   make mismatch    the latches' offsets over 20 seeds (outside CI)
#   make engine-cases  rewrite tests/cases/engine/ from the engine's model
#   make flow        the calibration engine through the kit's stock OpenROAD flow, into build/flow/
#   make engine-gates  the routed engine's netlist through engine_tb
#   make test        what CI runs: the engine's flow, the tests, the drawn cells' sign-off, then the whole run
# signoff (the project's sign-off tool) must be on PATH; only SIGNOFF PASS is signed off.

SHELL      := /bin/bash
PDK        := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_SPICE := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
CONFIG     := signoff/alongcal.toml

.PHONY: all cells schematics check-schematics compare-drawings layouts pictures crossed mismatch typical engine-cases flow engine-gates test clean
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

# bootsw and dac1 are still written by cells/gen/; the other cells are drawn.
GENERATORS := cells/gen/int1_cells.py

schematics:
	for g in $(GENERATORS); do python3 $$g || exit 1; done

# The committed schematics are what their generators write.
check-schematics:
	rm -rf build/gen && mkdir -p build/gen
	for g in $(GENERATORS); do CELLS_OUT=build/gen python3 $$g || exit 1; done
	for f in build/gen/*; do cmp $$f cells/$$(basename $$f) || { echo "cells/$$(basename $$f) differs from what its generator writes"; exit 1; }; done
	@echo "schematics: $$(ls build/gen | wc -l) files equal to their generators' output"

# A cell redrawn from a generator's schematic must match the netlist signed off before it
# (cells/signed/): devices, sizes and connections, by netgen.
DRAWN := $(basename $(notdir $(wildcard cells/signed/*.spice)))
compare-drawings: $(addprefix build/cells/,$(addsuffix .spice,$(DRAWN)))
	@mkdir -p build/compare
	for c in $(DRAWN); do \
	  netgen -batch lvs "cells/signed/$$c.spice $$c" "build/cells/$$c.spice $$c" \
	    $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl build/compare/$$c.out >build/compare/$$c.log 2>&1; \
	  grep -q "Circuits match uniquely" build/compare/$$c.out || { echo "$$c: drawing differs from cells/signed/$$c.spice"; exit 1; }; \
	  echo "$$c: drawing matches its signed-off netlist"; \
	done

# Drawn cells: one Magic Tcl script a cell, run from the root. ota's GDS gets EXTBlock over its
# rppd bodies, which Magic does not write, and its script reports metal of two nets too close.
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := ota dac1 cf1

layouts: build/gds/ota.gds build/pex/ota.spice build/mag/dac1.mag build/mag/cf1.mag

build/mag/%.mag: layout/%.tcl
	@mkdir -p build/mag build/gds
	$(MAGIC) $< </dev/null >build/$*_magic.log 2>&1 || { tail -20 build/$*_magic.log; exit 1; }
	@! grep -q CLASH build/$*_magic.log || { grep CLASH build/$*_magic.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }

build/gds/ota.gds: build/mag/ota.mag layout/extblock.py
	python3 layout/extblock.py build/gds/ota_magic.gds $@

# ota's extracted netlist, with its fingers merged, for the modulator's benches
build/pex/%.spice: build/mag/%.mag layout/pex.tcl
	CELL=$* $(MAGIC) layout/pex.tcl </dev/null >build/$*_pex.log 2>&1 || { tail -20 build/$*_pex.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "layout/pex.tcl wrote no subckt for $*"; exit 1; }

pictures: layouts
	$(PYTHON_EXE) layout/png.py ota 760 900
	$(PYTHON_EXE) layout/png.py dac1 1800 560
	$(PYTHON_EXE) layout/png.py cf1 900 700

mismatch: cells layouts
	signoff sim signoff/mismatch.toml latch_trip --corner tt --out build/mismatch -j 4 | tee build/mismatch.log

CROSSED := x_ss_cold_hv,x_ff_hot_lv,x_ss_bcs,x_ff_wcs
crossed: cells layouts
	signoff sim signoff/crossed.toml ota1_ac int1_step int1_loop bq_loop bias_ramp clk_dev bq_quant kit \
	  --corner $(CROSSED) --out build/crossed -j 4 | tee build/crossed.log

# -----------------------------------------------------------------------------
# calibration engine
# -----------------------------------------------------------------------------
engine-cases:
	python3 tests/cases/make_engine_cases.py

# The flow takes minutes, so it runs once here and engine_flow only reads its reports.
FLOW_MAKE    := $(MAKE) -f $(FLOW_HOME)/Makefile WORK_HOME=$(CURDIR)/build/flow DESIGN_CONFIG=$(CURDIR)/flow/config.mk
FLOW_RESULTS := build/flow/results/ihp-sg13g2/alongcal_engine/base

# engine_flow checks that the reports belong to the RTL and the set-up now in the tree.
FLOW_SOURCES := rtl/alongcal_engine.sv $(wildcard flow/*)

flow:
	@mkdir -p build/flow && rm -f build/flow/sources.sha256
	sha256sum $(FLOW_SOURCES) >build/flow/sources.sha256.run
	$(FLOW_MAKE) finish >build/flow/flow.log 2>&1 || { tail -30 build/flow/flow.log; exit 1; }
	$(FLOW_MAKE) $(CURDIR)/$(FLOW_RESULTS)/6_final.cdl >>build/flow/flow.log 2>&1
	mv build/flow/sources.sha256.run build/flow/sources.sha256

# The routed netlist in engine_tb, on the kit's cell models, after make flow (a design check;
# no row reads it).
engine-gates:
	iverilog -g2012 -o build/flow/engine_gates.vvp $(FLOW_RESULTS)/6_final.v \
	  $(FLOW_HOME)/platforms/$(PDK)/verilog/sg13g2_stdcell.v tb/engine_tb.sv 2>build/flow/engine_gates.log
	for c in tests/cases/engine/*.txt; do echo $$c; vvp -n build/flow/engine_gates.vvp +case=$$c | grep -E '^(failures|unknown_outputs) = '; done

typical: cells
	signoff sim $(CONFIG) mod_dc_short --corner tt

# The engine's flow takes minutes on its own cores: it runs beside the tests and the drawn
# cells' sign-off, and the whole run starts once it is done.
test: check-schematics cells layouts
	$(MAKE) flow & flow=$$!; \
	python3 -m pytest -q model/tests tests && \
	for c in ota dac1 cf1; do signoff run signoff/$$c.toml || exit 1; done; \
	status=$$?; wait $$flow || exit 1; [ $$status -eq 0 ] || exit 1
	signoff run $(CONFIG)

clean:
	rm -rf build
