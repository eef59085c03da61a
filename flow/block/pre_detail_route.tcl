# Fill before detailed routing (after it, the kit's DRC finds fill under wires laid beside empty
# sites). The fill cells carry the Metal5 phase tracks and the Metal1 rails across every gap, so
# each row's tracks run unbroken from end to end under the TopMetal1 straps' vias.
source [file join [file dirname [info script]] connect.tcl]
filler_placement $::env(FILL_CELLS)
check_placement
gr_connect
