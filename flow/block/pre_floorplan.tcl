# A CRL block before ORFS's floorplan step: every instance of the block's Verilog is written by
# hand (or by gilt_ramp/netlist.py) and stays as written. ORFS's floorplan runs
# eliminate_dead_logic, which removes an instance whose outputs reach no output port through
# timing arcs: gr_rout's Q reaches the block's static output only through the switch gr_drvsw1,
# a transmission gate with no arc (its A and B are inout), so gr_rout would be removed. Marking
# every instance dont_touch keeps them (post_floorplan.tcl releases them for global_connect and
# marks them again).
set_dont_touch [get_cells *]
