# After CTS (ORFS POST_CTS_TCL).
# 1. The mask NORs' B pins back on their pair's gated clock (the net the clock gate u_icg_<pair>
#    drives); see cts_pre.tcl.
# 2. CTS's buffers (clkbuf_*) taken out again: the clock reaches two clock gates and each gated
#    clock six flops and nine NORs, which a kit clock gate or inverter drives directly (at 80 MHz
#    slews and skews are far inside the 12.5 ns slot); the buffers CTS puts in (an H-tree of
#    buf_4 / buf_8) toggled every cycle and cost more than the rest of the clocking
#    (gilt_ramp/drvseq.py, reports/driver.md).
set block [ord::get_db_block]
foreach pair {a b} {
  set gclk [[[$block findInst "u_icg_$pair"] findITerm GCLK] getNet]
  set park [$block findNet "mask_park_$pair"]
  foreach it [$park getITerms] {
    $it disconnect
    $it connect $gclk
  }
  odb::dbNet_destroy $park
}
set removed 0
set again 1
while {$again} {
  set again 0
  foreach inst [$block getInsts] {
    if {![string match "clkbuf_*" [$inst getName]]} { continue }
    set in_net ""
    set out_net ""
    foreach it [$inst getITerms] {
      if {[$it isInputSignal]} { set in_net [$it getNet] }
      if {[$it isOutputSignal]} { set out_net [$it getNet] }
    }
    if {$in_net eq "" || $out_net eq ""} { continue }
    foreach it [$out_net getITerms] {
      if {[$it getInst] ne $inst} {
        $it disconnect
        $it connect $in_net
      }
    }
    foreach bt [$out_net getBTerms] {
      error "CTS buffer [$inst getName] drives a port"
    }
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $out_net
    incr removed
    set again 1
    break
  }
}
puts "cts_post: $removed clock buffers removed"
