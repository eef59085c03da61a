# gr_connect: connect the supply and phase pins of every instance (taps and fill cells come in
# after the floorplan) to VDD, VSS, PHI1, PHI2, PHI1B, PHI2B. global_connect ignores nets
# marked dont_touch (ODB-0382), so the phase nets are released for the call and marked again.
proc gr_connect { } {
  set phases {PHI1 PHI2 PHI1B PHI2B}
  add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
  add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
  foreach ph $phases {
    unset_dont_touch [get_nets $ph]
    add_global_connection -net $ph -pin_pattern "^${ph}\$"
  }
  global_connect
  foreach ph $phases { set_dont_touch [get_nets $ph] }
}
