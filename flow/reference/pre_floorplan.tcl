# Keep the hand-instantiated kit cells and their signal nets as written: no resizing, no
# buffering. Power pins are connected first: global_connect skips instances marked dont_touch.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
foreach net [get_nets *] {
  if { [lsearch -exact {VDD VSS} [get_full_name $net]] < 0 } { set_dont_touch $net }
}
