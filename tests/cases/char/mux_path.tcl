# mux2_tg A0 to Y into a second mux2_tg
# Needs LIBERTY, SLEW (ns) and LOAD (pF) in the environment.
set here [file dirname [file normalize [info script]]]
read_liberty $::env(LIBERTY)
read_verilog $here/mux_path.v
link_design mux_path

# hold both selects and A1 low
set_case_analysis 0 [get_ports s]
set_case_analysis 0 [get_ports a1]
set_input_transition $::env(SLEW) [get_ports a0]
set_load $::env(LOAD) [get_ports y]

# report both edges
report_checks -unconstrained -rise_from [get_ports a0] -to [get_ports y] -digits 5
report_checks -unconstrained -fall_from [get_ports a0] -to [get_ports y] -digits 5
