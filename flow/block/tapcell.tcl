# CRL block taps: gr_tap (n-well and substrate ties) in every row. tapcell puts one every
# 2 x GR_TAP_DISTANCE along a row, staggered by GR_TAP_DISTANCE from row to row, so every CRL
# device lies within the template's MAX_TAP_DISTANCE of a tap (kit latch-up rules LU.a/LU.b);
# gilt_ramp/block.py measures it on the routed block. GR_TAP_DISTANCE comes from block.py.
source [file join [file dirname [info script]] connect.tcl]
tapcell -distance $::env(GR_TAP_DISTANCE) -tapcell_master gr_tap
gr_connect
