# Routing tracks of a gilt-ramp block: the tech LEF's own pitch and offset on every routing layer
# (Metal2/Metal4 vertical at 0.48 um = the site width, Metal3/Metal5 horizontal at 0.42 um, which
# divides the row height 5.88 um), from the die origin, where block.floorplan puts the core on
# whole sites and rows. So every placement and every flipped row sees the cells' pins on the same
# tracks (gilt_ramp/lef.py grid_report, tests/test_views.py), and pin access is computed once a
# master and orientation. (The platform's make_tracks.tcl sets Metal2/Metal4 at 0.42 and
# Metal3/Metal5 at 0.48, which repeat neither the site nor the row.)
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
  make_tracks $layer
}
