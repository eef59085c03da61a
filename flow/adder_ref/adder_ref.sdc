# Combinational adder: a virtual clock bounds input-to-output delay (one add every 5 ns at most).
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_load 0.002 [all_outputs]
