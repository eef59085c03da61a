# The phases are the block's clocks in the SDC (for timing), but their distribution is the
# template's (Metal5 tracks in the rows, TopMetal1 straps from pdn.tcl), never a clock tree.
# TritonCTS would buffer them (and stops on dont_touch nets), so the SDC clocks are set aside for
# the CTS step and restored, as propagated (ideal-free) clocks, by post_cts.tcl.
set ::gr_saved_sdc [file join $::env(RESULTS_DIR) gr_pre_cts.sdc]
write_sdc -no_timestamp $::gr_saved_sdc
delete_clock [all_clocks]
