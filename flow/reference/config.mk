# ORFS configuration for the reference designs (ring_osc, reg_chain) on ihp-sg13g2.
# Called by gilt_ramp/reference.py as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> REF_DESIGN=<ring_osc|reg_chain> WORK_HOME=build/reference/orfs/<design>
REF_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
REF_DESIGN ?= ring_osc

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = $(REF_DESIGN)
export DESIGN_NICKNAME = reference_$(REF_DESIGN)
export VERILOG_FILES   = $(REF_DIR)$(REF_DESIGN).v
export SDC_FILE        = $(REF_DIR)$(REF_DESIGN).sdc
export ABC_CLOCK_PERIOD_IN_PS = 1000

# tiny die: the platform's core ring needs 17.5 um around the core, and its TopMetal1/2
# straps (offset 13.6 um) a core at least ~54 um wide (PDN-0185 below that)
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY    = 0.60
export USE_FILL         = 0

export PRE_FLOORPLAN_TCL    = $(REF_DIR)pre_floorplan.tcl
export PRE_CTS_TCL          = $(REF_DIR)pre_cts.tcl
export POST_CTS_TCL         = $(REF_DIR)post_cts.tcl
export PRE_DETAIL_ROUTE_TCL = $(REF_DIR)pre_detail_route.tcl
export SKIP_REPORT_METRICS  = 1
