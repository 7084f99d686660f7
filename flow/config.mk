# pll_ctrl on the stock ORFS asap7 platform; run through flow/flow.py
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ABC aims at the divided clock, the shortest period in the design.
export ABC_CLOCK_PERIOD_IN_PS = 1100

# The platform's default corner is the fast one, so we synthesise at the slow one.
export CORNER = WC

# repair at both library corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# margins, in ps
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20
