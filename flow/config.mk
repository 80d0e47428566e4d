export PLATFORM    = asap7
export DESIGN_NAME = rovic_logic
export DESIGN_NICKNAME = rovic

export FLOW_DIR      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE      = $(FLOW_DIR)rovic.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's full-adder cells turn every sum into a ripple chain, which missed
# the slow corner by 280 ps from the error register to the DAC code. Yosys's
# own adders close it with 270 ps to spare for a fifth more area.
export ADDER_MAP_FILE =

# slow corner for synthesis; the fast corner sets hold repair, the typical one the power report
export CORNER     = WC
export CORNERS    = slow fast typical
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export TYPICAL_LIB_FILES = $(TC_NLDM_LIB_FILES)

# about 6800 cells, a quarter of the area in asynchronous-reset flops
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.65

# Each cell is padded by two sites a side in global placement and one in
# detailed placement. Abutting cells took the router's pin access six times as long.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# routing layers and global-route capacities
# Nothing was ever routed above M5. The global router keeps M2 mostly for pin
# access (fastroute.tcl), which left the detailed router's second pass with
# 63 violations against 162.
export MAX_ROUTING_LAYER = M5
export FASTROUTE_TCL     = $(FLOW_DIR)fastroute.tcl

# the flow repairs to these margins so that sign-off's single-corner timing still closes
export SETUP_SLACK_MARGIN = 30
export HOLD_SLACK_MARGIN  = 20

export SKIP_LAST_GASP ?= 1
