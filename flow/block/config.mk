# ORFS configuration of a CRL block of gilt-ramp cells (gr_block or a user's design) on ihp-sg13g2.
# Called by gilt_ramp/block.py as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=build/blocks/<name>/orfs GR_DESIGN=<name> \
#        GR_VERILOG=... GR_SDC=... GR_DIE_AREA="..." GR_CORE_AREA="..." GR_LIB_DIR=... GR_CELL_GDS="..." \
#        GR_PHASE_TRACKS="..." GR_ROW_HEIGHT=... GR_TAP_DISTANCE=...
# The GR_* variables come from gilt_ramp/template.py through block.py (one place for every number).
# Nothing of the platform is copied: its LEF, GDS, Liberty and scripts are used where they lie.
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GR_REPO   := $(abspath $(BLOCK_DIR)/../..)

export PLATFORM        = ihp-sg13g2
# --- the design: every value from gilt_ramp/block.py (Block.variables)
GR_DESIGN ?= gr_block
GR_VERILOG ?= $(BLOCK_DIR)/gr_block.v
export DESIGN_NAME     = $(GR_DESIGN)
export DESIGN_NICKNAME = $(GR_DESIGN)
export VERILOG_FILES   = $(GR_VERILOG)
export SDC_FILE        = $(GR_SDC)
export ABC_CLOCK_PERIOD_IN_PS = 50000

# --- the gilt-ramp library: LEF (committed view), GDS (built by `make`), Liberty (views/lib, or
# a pins-only stub under build/block/ while views/lib is not written: GR_LIB_DIR)
GR_LIB_DIR ?= $(GR_REPO)/views/lib
GR_CELL_GDS ?= $(wildcard $(GR_REPO)/build/gds/gr_crl*_p[1-4].gds) \
               $(GR_REPO)/build/gds/gr_tap.gds $(GR_REPO)/build/gds/gr_fill1.gds $(GR_REPO)/build/gds/gr_fill2.gds
export ADDITIONAL_LEFS       = $(GR_REPO)/views/lef/gilt_ramp.lef
export ADDITIONAL_GDS        = $(GR_CELL_GDS)
# GR_EXTRA_*_LIB: a pins-only stub of the cells views/lib does not describe yet (block.py)
export ADDITIONAL_TYP_LIBS   = $(GR_LIB_DIR)/gilt_ramp_typ_1p20V_25C.lib $(GR_EXTRA_TYP_LIB)
export ADDITIONAL_SLOW_LIBS  = $(GR_LIB_DIR)/gilt_ramp_slow_1p08V_125C.lib $(GR_EXTRA_SLOW_LIB)
export ADDITIONAL_FAST_LIBS  = $(GR_LIB_DIR)/gilt_ramp_fast_1p32V_m40C.lib $(GR_EXTRA_FAST_LIB)
# Rows of the library's own site, GiltRampSite (0.48 x 5.04 um, views/lef/gilt_ramp.lef).
# Not through ADDITIONAL_SITES: initialize_floorplan accepts an additional site only when its
# height is a multiple of PLACE_SITE's, and 5.04 um is not one of CoreSite's 3.78 um (IFP-0054).
# The block holds no kit cell, so GiltRampSite is the placement site itself (`override`: the
# platform's config.mk, read after this file, sets PLACE_SITE = CoreSite).
override export PLACE_SITE   = GiltRampSite
# GR_CELLS: every library cell (gilt_ramp.cells.CELLS), passed by block.py; never a list kept here
GR_CELLS ?=
ifeq ($(strip $(GR_CELLS)),)
$(error GR_CELLS is empty: run the block flow through gilt_ramp/block.py, which passes the library's cells)
endif
# synthesis, the resizer and CTS never pick a library cell by themselves: every CRL cell is
# instantiated by hand, taps by tapcell.tcl, fill by pre_detail_route.tcl
export DONT_USE_CELLS        += $(GR_CELLS)
export FILL_CELLS             = gr_fill1 gr_fill2
export TAP_CELL_NAME          = gr_tap

# --- numbers from gilt_ramp/template.py and the kit's rules, passed by block.py (one place each)
export GR_PHASE_TRACKS ?=
export GR_ROW_HEIGHT ?=
export GR_TAP_DISTANCE ?=
export GR_CELL_ROW_STEP ?= 1
export GR_TRACK_X_PITCH ?=
export GR_TRACK_X_OFFSET ?=
export GR_STRAP_GROUPS ?=
export GR_STRAP_WIDTH ?=
export GR_STRAP_SPACING ?=
export GR_TOPVIA1_SIZE ?=
export GR_TOPVIA1_ENC_BELOW ?=
export GR_TOPVIA1_ENC_ABOVE ?=
export GR_NEAR_DRIVER ?=
export GR_NEAR_DRIVER_PINS ?=

# --- floorplan: die and core derived on the site grid by gilt_ramp/block.py (floorplan()): the core
# holds the cells and taps at the utilisation asked for, the die adds the platform's core-ring margin
export DIE_AREA  = $(GR_DIE_AREA)
export CORE_AREA = $(GR_CORE_AREA)
export PLACE_DENSITY = $(GR_PLACE_DENSITY)
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_LAST_GASP = 1
# antenna repair on (ORFS defaults: after global routing, MAX_REPAIR_ANTENNAS_ITER_GRT = 5, and after
# detailed routing, MAX_REPAIR_ANTENNAS_ITER_DRT = 5). It reads the ANTENNAGATEAREA/ANTENNADIFFAREA
# of views/lef/gilt_ramp.lef (gilt_ramp/lef.py) against the platform's tech LEF rules; the diode it
# would insert is the platform's CLASS CORE ANTENNACELL, sg13g2_antennanp, merged from the kit's
# GDS (DRC) and matched by the kit's CDL that block.write_cdl prepends (LVS). The kit's antenna deck
# then checks the routed block (gilt_ramp/block.py antenna()).
export SKIP_ANTENNA_REPAIR = 0
export SKIP_ANTENNA_REPAIR_POST_DRT = 0
export MAX_REPAIR_ANTENNAS_ITER_GRT = 5
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
export SKIP_REPORT_METRICS = 1
export USE_FILL = 0

export MAKE_TRACKS          = $(BLOCK_DIR)/make_tracks.tcl
export PRE_FLOORPLAN_TCL    = $(BLOCK_DIR)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL   = $(BLOCK_DIR)/post_floorplan.tcl
export TAPCELL_TCL          = $(BLOCK_DIR)/tapcell.tcl
export PDN_TCL              = $(BLOCK_DIR)/pdn.tcl
export POST_DETAIL_PLACE_TCL = $(BLOCK_DIR)/post_detail_place.tcl
export PRE_CTS_TCL          = $(BLOCK_DIR)/pre_cts.tcl
export POST_CTS_TCL         = $(BLOCK_DIR)/post_cts.tcl
export PRE_DETAIL_ROUTE_TCL = $(BLOCK_DIR)/pre_detail_route.tcl
