# A CRL block after detailed placement: every instance of a cell whose signal inputs are
# antenna-fragile (GR_NEAR_DRIVER_PINS, from gilt_ramp/block.py antenna_fragile_pins(): input gate
# area so small that the platform's cumulative antenna ratio allows less metal on one layer than a
# wire across two cell rows holds, e.g. gr_rout's 0.15 um writers) is moved into the free sites
# nearest to the cell that drives such an input, in the driver's row (or, if that row has no room,
# the nearest cell row that has). The antenna rules are the platform's and the kit's as ever: this
# only keeps the gate's wire short, so that it reaches the driver's diffusion on its own layer.
# After detailed placement (and its optimisation, which would pull the cell back), on legal sites.
set frag [split $::env(GR_NEAR_DRIVER_PINS)]
set block [ord::get_db_block]

# free [x1 x2) spans of a row: its extent less every instance over it (but `skip`)
proc gr_free_spans { block row skip } {
  lassign [$row getOrigin] rx ry
  set site [$row getSite]
  set rx2 [expr { $rx + [$row getSiteCount] * [$site getWidth] }]
  set h [$site getHeight]
  set used {}
  foreach i [$block getInsts] {
    if { $i == $skip } { continue }
    set b [$i getBBox]
    if { [$b yMin] < $ry + $h && [$b yMax] > $ry && [$b xMax] > $rx && [$b xMin] < $rx2 } {
      lappend used [list [$b xMin] [$b xMax]]
    }
  }
  set spans {}
  set x $rx
  foreach u [lsort -integer -index 0 $used] {
    lassign $u a b
    if { $a > $x } { lappend spans [list $x $a] }
    if { $b > $x } { set x $b }
  }
  if { $x < $rx2 } { lappend spans [list $x $rx2] }
  return $spans
}

set moved 0
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  set drv ""
  foreach it [$inst getITerms] {
    if { [lsearch -exact $frag "$m/[[$it getMTerm] getName]"] < 0 } { continue }
    set net [$it getNet]
    if { $net == "NULL" } { continue }
    foreach d [$net getITerms] {
      if { [$d isOutputSignal] && [$d getInst] != $inst } { set drv [$d getInst]; break }
    }
    if { $drv != "" } { break }
  }
  if { $drv == "" } { continue }
  set w [[$inst getMaster] getWidth]
  lassign [$drv getLocation] dx dy
  set dxc [expr { $dx + [[$drv getMaster] getWidth] / 2 }]
  # cell rows by distance from the driver's
  set rows {}
  foreach row [$block getRows] { lappend rows [list [expr { abs([lindex [$row getOrigin] 1] - $dy) }] $row] }
  set best ""
  foreach rr [lsort -integer -index 0 $rows] {
    lassign $rr dist row
    set sw [[$row getSite] getWidth]
    lassign [$row getOrigin] rx ry
    foreach s [gr_free_spans $block $row $inst] {
      lassign $s a b
      if { $b - $a < $w } { continue }
      # the site-aligned x in [a, b - w] nearest the driver's centre
      set x [expr { max($a, min($b - $w, $dxc - $w / 2)) }]
      set x [expr { $rx + (($x - $rx + $sw - 1) / $sw) * $sw }]
      if { $x + $w > $b } { set x [expr { $rx + (($b - $w - $rx) / $sw) * $sw }] }
      if { $x < $a } { continue }
      set cost [expr { abs($x + $w / 2 - $dxc) + $dist }]
      if { $best == "" || $cost < [lindex $best 0] } { set best [list $cost $x $ry [$row getOrient]] }
    }
    if { $best != "" } { break }
  }
  if { $best == "" } {
    puts "gr: [$inst getName] ($m): no free sites for it in any row, left where it is"
    continue
  }
  lassign $best cost x y orient
  $inst setOrient $orient
  $inst setLocation $x $y
  incr moved
  puts "gr: [$inst getName] ($m) beside its driver [$drv getName] ([[$drv getMaster] getName]) at $x $y"
}
puts "gr: $moved antenna-fragile instance(s) moved beside their drivers"
if { $moved } { utl::info FLW 905 "Placement violations after the moves: [check_placement -verbose]." }
