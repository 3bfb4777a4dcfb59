# Gate-level views of the routed block

proc fail {message} {
  puts stderr "gatesim: $message"
  exit 1
}

# read settings
foreach name {GATESIM_ODB GATESIM_LIB GATESIM_RCX GATESIM_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set out $::env(GATESIM_OUT)

# remove the last run's views, so that a failed run leaves none to simulate
foreach name {column.v column.spef column.sdf} {
  file delete -force $out/$name
}

# check inputs before any tool reads them
foreach {what path} [list database $::env(GATESIM_ODB) Liberty $::env(GATESIM_LIB) \
                       "extraction rules" $::env(GATESIM_RCX)] {
  if {![file isfile $path]} {
    fail "$what $path does not exist"
  }
}
file mkdir $out

set_thread_count 1
read_db $::env(GATESIM_ODB)
read_liberty $::env(GATESIM_LIB)

# write the netlist as routed, with supplies, taps and fillers
write_verilog -include_pwr_gnd $out/column.v
puts "gatesim: wrote $out/column.v"

# extract the routed nets with the kit's rules
define_process_corner -ext_model_index 0 nom
extract_parasitics -ext_model_file $::env(GATESIM_RCX)
write_spef $out/column.spef
puts "gatesim: wrote $out/column.spef"

# write the SDF from the Liberty and the parasitics
read_spef $out/column.spef
write_sdf -no_timestamp -no_version $out/column.sdf
puts "gatesim: wrote $out/column.sdf"

# report the longest path, from a latch's write to the output
report_checks -unconstrained -fields {slew cap} -digits 3
