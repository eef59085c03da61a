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

# tiny die: the core ring needs 17.5 um (CORE_MARGIN) around the core. pdn.tcl drops the
# platform's TopMetal straps, which need a core >= ~54 um wide (PDN-0185).
export DIE_AREA  = 0 0 75 75
export CORE_AREA = 17.5 17.5 57.5 57.5
export PDN_TCL   = $(REF_DIR)pdn.tcl
# fill without decaps: the extracted netlists then hold only the design's transistors
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PLACE_DENSITY    = 0.60
export USE_FILL         = 0

export PRE_FLOORPLAN_TCL    = $(REF_DIR)pre_floorplan.tcl
export PRE_CTS_TCL          = $(REF_DIR)pre_cts.tcl
export POST_CTS_TCL         = $(REF_DIR)post_cts.tcl
export PRE_DETAIL_ROUTE_TCL = $(REF_DIR)pre_detail_route.tcl
export SKIP_REPORT_METRICS  = 1
