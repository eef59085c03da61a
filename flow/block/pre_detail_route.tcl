# Fill before detailed routing (after it, the kit's DRC finds fill under wires laid beside empty
# sites). The fill cells carry the Metal5 phase tracks and the Metal1 rails across every gap, so
# each row's tracks run unbroken from end to end under the TopMetal1 straps' vias.
source [file join [file dirname [info script]] connect.tcl]
filler_placement $::env(FILL_CELLS)
check_placement
gr_connect

# Pin access: global routing computed it on this database (ORFS global_route.tcl runs pin_access
# before global_route) and the fill above adds no signal pin, so the detailed router takes those
# access points (-no_pin_access) instead of computing them again: the same analysis twice cost
# gr_block ~200 CPU-s (the MAJ3 cells' pins), as much as the rest of detailed routing.
rename detailed_route gr_orfs_detailed_route
proc detailed_route { args } { gr_orfs_detailed_route {*}$args -no_pin_access }
