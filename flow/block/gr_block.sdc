# gr_block: the four power-clock phases as clocks, each a quarter period after the previous one
# (PHI1, PHI2, PHI1B, PHI2B; docs/template.md). Period 50 ns: a 12.5 ns ramp spacing.
current_design gr_block
set period 50.0
create_clock -name phi1  -period $period -waveform [list 0.0                     [expr {$period / 2}]]     [get_ports PHI1]
create_clock -name phi2  -period $period -waveform [list [expr {$period / 4}]     [expr {3 * $period / 4}]] [get_ports PHI2]
create_clock -name phi1b -period $period -waveform [list [expr {$period / 2}]     $period]                 [get_ports PHI1B]
create_clock -name phi2b -period $period -waveform [list [expr {3 * $period / 4}] [expr {5 * $period / 4}]] [get_ports PHI2B]
set data_in [get_ports {a0_* b0_*}]
set_input_delay 0.0 -clock phi2b $data_in
set_output_delay 0.0 -clock phi1 [get_ports {a4_* b4_* n*_*}]
set_load 0.005 [get_ports {a4_* b4_* n*_*}]
