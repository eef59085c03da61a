# Restore the constraints set aside by pre_cts.tcl; the hand-built clock nets are now propagated.
read_sdc $::ref_saved_sdc
set_propagated_clock [all_clocks]
