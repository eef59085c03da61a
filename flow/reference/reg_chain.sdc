current_design reg_chain
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports {d rst_n}]
set_output_delay 1.0 -clock clk [get_ports q]
set_load 0.005 [get_ports q]
