# cfg_latch_1 D to Q into mux2_tg A1
# Needs LIBERTY, SLEW (ns) and LOAD (pF) in the environment.
set here [file dirname [file normalize [info script]]]
read_liberty $::env(LIBERTY)
read_verilog $here/latch_path.v
link_design latch_path

# OpenSTA follows a latch's D to Q only as time borrowed while the enable is open, so WE
# is made a clock and D arrives 1 ns into its high phase.
create_clock -name enable -period 10 -waveform {0 5} [get_ports we]
set_input_delay 1 -clock enable [get_ports d]
set_output_delay 0 -clock enable [get_ports y]

# select A1
set_case_analysis 1 [get_ports s]
set_case_analysis 0 [get_ports a0]
set_input_transition $::env(SLEW) [get_ports d]
set_load $::env(LOAD) [get_ports y]

# report both edges
report_checks -rise_through [get_pins store/Q] -to [get_ports y] -digits 5
report_checks -fall_through [get_pins store/Q] -to [get_ports y] -digits 5
