# Before CTS (ORFS PRE_CTS_TCL): the mask NORs (u_mk_*) take the gated clocks gclk_a / gclk_b on
# their B input. TritonCTS splits a clock net whose sinks mix registers and other cells and
# crashes on these (signal 11 in separateMacroRegSinks); so the NORs' B pins are parked on a net
# of their own during CTS and put back on the clock gate's output by cts_post.tcl: CTS buffers
# only the ring counters' clocks, and each mask sees its gated clock straight from the clock gate.
set block [ord::get_db_block]
foreach pair {a b} {
  set park [odb::dbNet_create $block "mask_park_$pair"]
  foreach inst [$block getInsts] {
    if {[string match "u_mk_${pair}*" [$inst getName]]} {
      set it [$inst findITerm B]
      $it disconnect
      $it connect $park
    }
  }
}
