# gr_block: the four power-clock phases as clocks, each a quarter period after the previous one
# (PHI1, PHI2, PHI1B, PHI2B; docs/template.md). Period 50 ns: a 12.5 ns ramp spacing.
current_design gr_block
set period 50.0
create_clock -name phi1  -period $period -waveform [list 0.0                     [expr {$period / 2}]]     [get_ports PHI1]
create_clock -name phi2  -period $period -waveform [list [expr {$period / 4}]     [expr {3 * $period / 4}]] [get_ports PHI2]
create_clock -name phi1b -period $period -waveform [list [expr {$period / 2}]     $period]                 [get_ports PHI1B]
create_clock -name phi2b -period $period -waveform [list [expr {3 * $period / 4}] [expr {5 * $period / 4}]] [get_ports PHI2B]
# The inputs feed stage 1 (phase pair p1, top rail PHI1): they come from a stage 0 on p4 (PHI2B).
set_input_delay 0.0 -clock phi2b [get_ports {a0_* b0_*}]
# Each output is taken by the next stage, on the next phase pair: a4, b4 and n4 leave stage 4 (p4)
# for a stage on p1 (PHI1); n1 (p1) for p2 (PHI2), n2 (p2) for p3 (PHI1B), n3 (p3) for p4 (PHI2B).
set_output_delay 0.0 -clock phi1  [get_ports {a4_* b4_* n4_*}]
set_output_delay 0.0 -clock phi2  [get_ports {n1_*}]
set_output_delay 0.0 -clock phi1b [get_ports {n2_*}]
set_output_delay 0.0 -clock phi2b [get_ports {n3_*}]
set_load 0.005 [get_ports {a4_* b4_* n*_*}]
