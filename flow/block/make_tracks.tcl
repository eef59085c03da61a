# Routing tracks of a CRL block: the platform's (ihp-sg13g2 make_tracks.tcl, sourced where it lies),
# with the vertical tracks of the routing layers Metal2..Metal5 moved onto the site grid:
# pitch GR_TRACK_X_PITCH (the site width, 0.48 um) at GR_TRACK_X_OFFSET (block.py track_offset()).
# The platform's vertical pitch (0.42 um) does not repeat the site, so every placement saw its gate
# pads at another offset from the tracks; on the site grid each cell sees the same tracks wherever
# it sits, and the offset puts a Via3 (its 0.21 um Metal3 enclosure inside the 0.30 um pad) on a
# track over as many gate pads as the cells allow. The horizontal tracks are the platform's.
source $::env(PLATFORM_DIR)/make_tracks.tcl
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach name {Metal2 Metal3 Metal4 Metal5} {
  set layer [[ord::get_db_tech] findLayer $name]
  set tg [$block findTrackGrid $layer]
  lassign [$tg getGridPatternY 0] y0 ny ystep
  odb::dbTrackGrid_destroy $tg
  make_tracks $name -x_offset $::env(GR_TRACK_X_OFFSET) -x_pitch $::env(GR_TRACK_X_PITCH) \
    -y_offset [expr { double($y0) / $dbu }] -y_pitch [expr { double($ystep) / $dbu }]
}
