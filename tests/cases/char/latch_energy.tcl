# cfg_latch_1 internal power of D toggling with WE high
# Needs LIBERTY, SLEW (ns), LOAD (pF) and DENSITY (D transitions a ns) in the environment.
set here [file dirname [file normalize [info script]]]
read_liberty $::env(LIBERTY)
read_verilog $here/latch_energy.v
link_design latch_energy
set_input_transition $::env(SLEW) [get_ports {d we}]
set_load $::env(LOAD) [get_ports {q q_n}]

# Hold WE high through its activity rather than by case analysis, so that OpenSTA
# carries the activity of D through the open latch to Q and Q_N.
set_power_activity -input_ports d -density $::env(DENSITY) -duty 0.5
set_power_activity -input_ports we -density 0 -duty 1
report_power -instances [get_cells store] -digits 6
