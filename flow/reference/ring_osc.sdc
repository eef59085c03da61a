# The ring has no external clock. A clock on the tap buffer output times the divider;
# the ring itself is a combinational loop (broken by STA) and is dont_touch (pre_floorplan.tcl).
current_design ring_osc
create_clock -name ring -period 1.0 [get_pins u_tap/X]
set_input_delay 0 [get_ports en]
set_load 0.005 [get_ports out]
