# A CRL block after initialize_floorplan.
# 1. Rows: GiltRampSite only (config.mk: PLACE_SITE), alternately flipped (VDD meets VDD,
#    VSS meets VSS).
set block [ord::get_db_block]
set nrows 0
foreach row [$block getRows] {
  if { [[$row getSite] getName] != "GiltRampSite" } {
    utl::error FLW 901 "$::env(DESIGN_NAME): row [$row getName] is of site [[$row getSite] getName]"
  }
  incr nrows
}
if { $nrows == 0 } { utl::error FLW 902 "$::env(DESIGN_NAME): no GiltRampSite row" }
puts "$::env(DESIGN_NAME): $nrows GiltRampSite rows"

# 2. Supply and phase pins. VDD/VSS are the cells' Metal1 rails (well and substrate ties only);
#    the phases PHI1 PHI2 PHI1B PHI2B are the Metal5 tracks inside every cell. global_connect
#    must run before set_dont_touch (it skips dont_touch instances).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
foreach ph {PHI1 PHI2 PHI1B PHI2B} {
  add_global_connection -net $ph -pin_pattern "^${ph}\$"
}
global_connect

# 3. No buffering, resizing or cloning: every hand-instantiated cell and every net (datapath
#    and phases) stays as written in the block's Verilog.
set_dont_touch [get_cells *]
foreach net [get_nets *] {
  if { [lsearch -exact {VDD VSS} [get_full_name $net]] < 0 } { set_dont_touch $net }
}
