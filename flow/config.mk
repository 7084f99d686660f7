# pll_ctrl on the stock ORFS asap7 platform; run through flow/flow.py
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export PDN_TCL            = $(FLOW_DIR)/pdn.tcl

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

# One free site between two cells breaks GATE.S.1 in the top or bottom row of the core.
# FILLERxp5's gate is 0.5 nm shorter than that of BUFx2 and many other cells, so the deck sees
# the gates either side of it 88 nm apart over that sliver, and an empty site is the same. A
# site of padding on each side keeps every gap between two cells at two sites or more, in every
# legalisation (placement, CTS and the repair after global routing).
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# margins, in ps
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# Vias of the detailed router must sit inside the M1 pins. A via pad that ran past a pin's
# end left an M1.S.2 notch for the KLayout deck, a rule that the technology LEF lacks.
export VIA_IN_PIN_MIN_LAYER = M1
export VIA_IN_PIN_MAX_LAYER = M1

# No half adders: the platform maps them to HAxp5, a cell that its own list excludes, and
# two vias on its pins break V1.S.4.
export ADDER_MAP_FILE =

# The router lands V1 at the end of one pin of these cells, 19 nm corner to corner from the
# next pin (M1.S.6, 20 nm). The platform sets the list with "=", so ours overrides it whole.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* OAI21x1_ASAP7* AOI21x1_ASAP7* AO31x2_ASAP7*

# The platform's technology LEF lacks three spacings of its KLayout deck: on adjacent M4 tracks
# 44 nm of parallel run (M4.S.5) or 40 nm from tip to tip (M4.S.3), and 27 nm between V1 cuts
# (V1.S.4). Our copy gives M4 47 nm below 44 nm of parallel run, which is 40 nm across a corner
# of the 24 nm track gap, and V1 27 nm.
override export TECH_LEF = $(FLOW_DIR)/asap7_tech_pll.lef

# Signal routes stay below M6, because the deck marks V5 under an M6 pad (V5.M6.AUX.2).
export MAX_ROUTING_LAYER = M5

# Nothing reads the metrics reports or the IR drop of the supply grid.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
