# brimdll_logic through the stock ORFS flow on ASAP7
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BRIMDLL_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = brimdll_logic
export PLATFORM = asap7

export VERILOG_FILES = $(sort $(wildcard $(BRIMDLL_ROOT)/rtl/brimdll_*.sv))
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow scrapes the first -period from the SDC for ABC, and ours is a Tcl variable, so the
# delay target of the fastest clock (div_clk) is given here.
export ABC_CLOCK_PERIOD_IN_PS = 1818

# The platform's default corner is the fast one, so synthesis is pointed at the slow Liberty,
# and the repair steps see both corners.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# repair margins in the platform's ps
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

export NUM_CORES ?= 3
