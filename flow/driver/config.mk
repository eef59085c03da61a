# ORFS configuration of the stepwise driver's sequencer (gilt_ramp/drvseq.py) on ihp-sg13g2.
# Called as  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=build/drvseq/orfs
DRV_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = gr_drvseq
export DESIGN_NICKNAME = driver_gr_drvseq
export VERILOG_FILES   = $(DRV_DIR)gr_drvseq.v
export SDC_FILE        = $(DRV_DIR)gr_drvseq.sdc

# die and core: driver_spec.SEQ_SIDE and SEQ_CORE_MARGIN (the tests compare them). The enable pins
# sit where the driver's switch row needs them (pins.tcl, generated from driver_spec); the
# TopMetal1/2 straps (pdn.tcl) need a core >= ~54 um
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 17.5 17.5 132.5 132.5
export PLACE_DENSITY = 0.50
export IO_CONSTRAINTS = $(DRV_DIR)pins.tcl
# no core ring (pdn.tcl): supplies on TopMetal2 straps that reach the macro's edges
export PDN_TCL = $(DRV_DIR)pdn.tcl
# the design meets its 12.5 ns clock with room to spare: no repair_design / repair_timing after
# global routing (it spent ~150 s walking the 283 nets that carry clk, changing nothing)
export SKIP_INCREMENTAL_REPAIR = 1
# each enable port is driven by the sequencer's own output gate (its mask NOR, or the inverter after
# it): no extra port buffers toggling with every enable
export DONT_BUFFER_PORTS = 1
# CTS buffers the ring counters' gated clocks only: the mask gates are set aside during CTS (see
# cts_pre.tcl: TritonCTS crashes on a clock net that mixes registers and other cells)
export PRE_CTS_TCL  = $(DRV_DIR)cts_pre.tcl
export POST_CTS_TCL = $(DRV_DIR)cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1
# fill without decaps (the extracted netlist then holds only the design's transistors), placed
# before detailed routing as the reference designs do
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0
export PRE_DETAIL_ROUTE_TCL = $(DRV_DIR)../reference/pre_detail_route.tcl
export SKIP_REPORT_METRICS  = 1
