# Restore the constraints set aside by pre_cts.tcl.
read_sdc $::gr_saved_sdc
set_propagated_clock [all_clocks]
