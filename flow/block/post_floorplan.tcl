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

# 1a. Routing channels: cells go in every GR_CELL_ROW_STEP-th row only (block.py CELL_ROW_STEP,
#     from the bottom row), the rows between are removed and stay empty (no cells, no fill). The
#     cells' gate pins are Metal3 pads by both row edges (n pads by VSS, p pads by VDD, 0.12 um from
#     the edge): in abutted rows two rows' pad bands face each other 0.24 um apart and the detailed
#     router, which chooses each cell's pin access within its own row, does not converge there
#     (reports/mesh.md). The cell rows keep alternating R0, MX from the bottom (as the template's
#     rows do), each re-created at its own origin with its own orientation.
set step $::env(GR_CELL_ROW_STEP)
if { $step > 1 } {
  set rows [lsort -integer -index 0 [lmap r [$block getRows] { list [lindex [$r getOrigin] 1] $r }]]
  set k 0
  set kept 0
  foreach yr $rows {
    lassign $yr y row
    if { $k % $step != 0 } {
      odb::dbRow_destroy $row
    } else {
      set want [expr { ($k / $step) % 2 == 0 ? "R0" : "MX" }]
      if { [$row getOrient] != $want } {
        set name [$row getName]
        set site [$row getSite]
        set x [lindex [$row getOrigin] 0]
        set n [$row getSiteCount]
        set sp [$row getSpacing]
        odb::dbRow_destroy $row
        odb::dbRow_create $block $name $site $x $y $want HORIZONTAL $n $sp
      }
      incr kept
    }
    incr k
  }
  puts "$::env(DESIGN_NAME): cells in $kept of $nrows rows (one in $step), the others routing channels"
}

# 2. Supply and phase pins. VDD/VSS are the cells' Metal1 rails (well and substrate ties only);
#    the phases PHI1 PHI2 PHI1B PHI2B are the Metal5 tracks inside every cell. global_connect
#    must run before set_dont_touch (it skips dont_touch instances): pre_floorplan.tcl's marks
#    (which keep eliminate_dead_logic off the hand-written instances) are released for it.
unset_dont_touch [get_cells *]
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
