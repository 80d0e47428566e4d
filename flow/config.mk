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
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# the flow repairs to these margins so that sign-off's single-corner timing still closes
export SETUP_SLACK_MARGIN = 30
export HOLD_SLACK_MARGIN  = 20

export SKIP_LAST_GASP ?= 1
