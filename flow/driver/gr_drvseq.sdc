# Step clock of the driver's sequencer: 80 MHz (driver_spec: N steps a 100 ns ramp); the counter
# moves on the falling edge, the enables open on the rising edge.
current_design gr_drvseq
create_clock -name clk -period 12.5 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports rst_n]
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
