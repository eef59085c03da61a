# Power grid of the driver's sequencer: the platform's Metal1 follow-pin rails and TopMetal1 /
# TopMetal2 straps (pitch 75.6 um, as the platform's pdn.tcl), but no core ring: the enable pins
# on the macro's right edge (pins.tcl) then reach the core without crossing the ring's via stacks
# on every rail (with a ring, detailed routing spent over 30 min on the pins between those stacks).
# The TopMetal2 straps run to the macro's edges: the driver (gilt_ramp/drvlayout.py) takes VDD and
# VSS from their right-hand ends.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal2}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
