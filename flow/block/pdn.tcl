# CRL block power grid and phase distribution.
#
# VDD/VSS: the cells' Metal1 rails (well and substrate ties only, no current) as pdngen
# follow-pins, joined by the platform's core ring (TopMetal1/TopMetal2, 5 um, 4.5 um from the
# core; as flow/reference/pdn.tcl), whose sides are the block's VDD/VSS pins.
#
# Phases PHI1 PHI2 PHI1B PHI2B, as the template states: every row has its own four Metal5
# tracks, inside the cells (0.995 um from either row edge), abutting from cell to cell along the
# row; the fill cells close every gap. Rows are joined to the block's phase ports by vertical
# TopMetal1 straps, one per phase in each strap group, with a TopVia1 only onto the matching
# track of each row. A track is never shared between neighbouring rows: the straps are the only
# link between rows.
#
# Choice: the straps are written here as special wires through OpenDB, not by pdngen and not
# by the router:
#  * pdngen (tried: secondary_power nets, add_pdn_stripe -nets, add_pdn_connect Metal5 TopMetal1)
#    does not see standard-cell pins other than its own follow-pins: the TopMetal1 straps found
#    nothing to connect to and were removed as floating (PDN-0200). With Metal5 stripes of its
#    own over the tracks it then could not fit a TopVia1 onto a 0.44 um track (PDN-0110: TopVia1
#    needs 0.10 um of Metal5 around its 0.42 um cut, 0.62 um), and wider Metal5 stripes over whole
#    rows would break M5.e (0.24 um beside a wide line over a run > 1 um) between the tracks.
#  * The router would route the phases like any signal, on any layer between rows: nothing
#    would keep the template's structure (one vertical strap per phase, vias only onto its own
#    track).
# Here each via carries its own 0.62 x 0.62 Metal5 landing pad over the 0.44 um track (0.31 um
# from the neighbouring tracks; the pad's run is below 1 um, so M5.b 0.21 applies), and the
# phase nets are special nets: global and detailed routing leave them alone.

source [file join [file dirname [info script]] connect.tcl]
gr_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
pdngen

# ------------------------------------------------------------------------------ phase straps
set block [ord::get_db_block]
set tech  [ord::get_db_tech]
set dbu   [$block getDbUnitsPerMicron]
proc gr_dbu { um } { return [expr { round($um * $::dbu) }] }

set row_h   [gr_dbu $::env(GR_ROW_HEIGHT)]
set strap_w [gr_dbu $::env(GR_STRAP_WIDTH)]
set strap_s [gr_dbu $::env(GR_STRAP_SPACING)]
set cut     [gr_dbu $::env(GR_TOPVIA1_SIZE)]
set enc_lo  [gr_dbu $::env(GR_TOPVIA1_ENC_BELOW)]
set enc_hi  [gr_dbu $::env(GR_TOPVIA1_ENC_ABOVE)]
array set track_y {}
foreach {ph y} $::env(GR_PHASE_TRACKS) { set track_y($ph) [gr_dbu $y] }
set phases {PHI1 PHI2 PHI1B PHI2B}

set m5  [$tech findLayer Metal5]
set tv1 [$tech findLayer TopVia1]
set tm1 [$tech findLayer TopMetal1]

# one via definition: TopVia1 cut, its Metal5 landing pad and its TopMetal1 cover
set via [odb::dbVia_create $block gr_phase_tv1]
set h [expr { $cut / 2 }]
odb::dbBox_create $via $m5  [expr { -$h - $enc_lo }] [expr { -$h - $enc_lo }] [expr { $h + $enc_lo }] [expr { $h + $enc_lo }]
odb::dbBox_create $via $tv1 [expr { -$h }] [expr { -$h }] $h $h
odb::dbBox_create $via $tm1 [expr { -$h - $enc_hi }] [expr { -$h - $enc_hi }] [expr { $h + $enc_hi }] [expr { $h + $enc_hi }]

set core [$block getCoreArea]
set die  [$block getDieArea]
set rows [$block getRows]
set row_lo [lindex [[lindex $rows 0] getOrigin] 1]
set row_hi $row_lo
foreach row $rows {
  set y [lindex [$row getOrigin] 1]
  if { $y < $row_lo } { set row_lo $y }
  if { $y + $row_h > $row_hi } { set row_hi [expr { $y + $row_h }] }
}

# strap groups: GR_STRAP_GROUPS groups of four straps (PHI1 PHI2 PHI1B PHI2B, left to right),
# spread evenly over the core
set ngroups $::env(GR_STRAP_GROUPS)
set group_w [expr { 4 * $strap_w + 3 * $strap_s }]
set pitch   [expr { ([$core dx]) / $ngroups }]
foreach ph $phases {
  set net [$block findNet $ph]
  $net setSpecial
  foreach it [$net getITerms] { $it setSpecial }
  set swire_of($ph) [odb::dbSWire_create $net ROUTED]
  set bterm [$block findBTerm $ph]
  $bterm setSpecial
  set bpin_of($ph) [odb::dbBPin_create $bterm]
  $bpin_of($ph) setPlacementStatus FIRM
}
set nvias 0
for { set g 0 } { $g < $ngroups } { incr g } {
  # group centre on the core's pitch grid, left edge on the 5 nm grid
  set gx [expr { [$core xMin] + $g * $pitch + $pitch / 2 - $group_w / 2 }]
  set gx [expr { ($gx / 10) * 10 }]
  set i 0
  foreach ph $phases {
    set x1 [expr { $gx + $i * ($strap_w + $strap_s) }]
    set x2 [expr { $x1 + $strap_w }]
    set xc [expr { ($x1 + $x2) / 2 }]
    # the strap: from the bottom of the first row to the die's top edge (the port)
    odb::dbSBox_create $swire_of($ph) $tm1 $x1 [expr { $row_lo }] $x2 [$die yMax] STRIPE
    # one TopVia1 on this phase's track of every row, nowhere else
    foreach row $rows {
      set y0 [lindex [$row getOrigin] 1]
      if { [$row getOrient] == "R0" } {
        set yc [expr { $y0 + $track_y($ph) }]
      } else {
        set yc [expr { $y0 + $row_h - $track_y($ph) }]
      }
      odb::dbSBox_create $swire_of($ph) $via $xc $yc STRIPE
      incr nvias
    }
    # the port: the strap's top end, on the die edge (one pin a phase, a box on each group's
    # strap: the detailed router takes a single pin a port, DRT-0302)
    odb::dbBox_create $bpin_of($ph) $tm1 $x1 [expr { [$die yMax] - $strap_w }] $x2 [$die yMax]
    incr i
  }
}
puts "$::env(DESIGN_NAME): phase straps: $ngroups group(s) of 4 TopMetal1 straps, $nvias TopVia1 onto the rows' Metal5 tracks"
