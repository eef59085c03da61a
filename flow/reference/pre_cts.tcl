# The clock tree is the design's own (reg_chain: one sg13g2_buf_2 driving the eight
# flip-flops; ring_osc: the tap buffer), kept dont_touch. TritonCTS would rebuild it (and
# stops with ODB-0370/0372 on dont_touch sinks or nets), so the SDC clocks are set aside for
# the CTS step and restored, as propagated clocks, by post_cts.tcl.
set ::ref_saved_sdc [file join $::env(RESULTS_DIR) ref_pre_cts.sdc]
write_sdc -no_timestamp $::ref_saved_sdc
delete_clock [all_clocks]
