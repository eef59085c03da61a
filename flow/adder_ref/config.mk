# ORFS configuration for the static reference adders (issue 17): a ripple-carry adder synthesised
# by yosys from flow/adder_ref/adder_ref.v onto sg13g2_stdcell, placed and routed on ihp-sg13g2.
# Called by gilt_ramp/reference.py as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> REF_DESIGN=<adder4|adder8> WORK_HOME=...
# The power grid and the placement scripts are the reference designs' (flow/reference).
ADDER_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
REF_DIR := $(ADDER_DIR)../reference/
REF_DESIGN ?= adder4

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = $(REF_DESIGN)
export DESIGN_NICKNAME = reference_$(REF_DESIGN)
export VERILOG_FILES   = $(ADDER_DIR)adder_ref.v
export SDC_FILE        = $(ADDER_DIR)adder_ref.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

export DIE_AREA  = 0 0 80 80
export CORE_AREA = 17.5 17.5 62.5 62.5
export PDN_TCL   = $(REF_DIR)pdn.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PLACE_DENSITY    = 0.60
export USE_FILL         = 0

export PRE_CTS_TCL          = $(REF_DIR)pre_cts.tcl
export POST_CTS_TCL         = $(REF_DIR)post_cts.tcl
export PRE_DETAIL_ROUTE_TCL = $(REF_DIR)pre_detail_route.tcl
export SKIP_REPORT_METRICS  = 1
