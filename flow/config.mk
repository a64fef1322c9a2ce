# -----------------------------------------------------------------------------
# config.mk    Stock OpenROAD flow set-up of the calibration engine
# -----------------------------------------------------------------------------
FLOW_SETUP := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = alongcal_engine
export DESIGN_NICKNAME = alongcal_engine
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_SETUP)/../rtl/alongcal_engine.sv
export SDC_FILE        = $(FLOW_SETUP)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners in one session, the hold margin for the fast one
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# area-mapped: the default speed script only adds buffers at 2.56 MHz
export ABC_AREA = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid: the platform's 0.48 um Metal1 y pitch misses the 0.42 um rows.
export MAKE_TRACKS   = $(FLOW_SETUP)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SETUP)/fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# SDC_FILE is unset by the final step: slack.tcl reads the constraints under this name.
export ENGINE_SDC            = $(FLOW_SETUP)/constraint.sdc
export POST_FINAL_REPORT_TCL = $(FLOW_SETUP)/slack.tcl
export NUM_CORES ?= $(shell nproc)
