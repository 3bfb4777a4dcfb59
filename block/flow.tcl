# Column piece, placed and routed on the slice site

proc fail {message} {
  puts stderr "block: $message"
  exit 1
}

# read settings
foreach name {BLOCK_TECH_LEF BLOCK_LEFS BLOCK_NETLIST BLOCK_OUT BLOCK_THREADS BLOCK_SEED
              BLOCK_CORE_SITES BLOCK_COLUMN_SITE BLOCK_MARGIN} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set out $::env(BLOCK_OUT)
set netlist $::env(BLOCK_NETLIST)
set lefs [concat [list $::env(BLOCK_TECH_LEF)] $::env(BLOCK_LEFS)]
set top column

# check inputs before any tool reads them
foreach lef $lefs {
  if {![file isfile $lef]} {
    fail "LEF file $lef does not exist"
  }
}
if {![file isfile $netlist]} {
  fail "netlist $netlist does not exist"
}

set_thread_count $::env(BLOCK_THREADS)
foreach lef $lefs {
  read_lef $lef
}
read_verilog $netlist
if {[catch {link_design $top}]} {
  fail "cannot link $top from $netlist: an instance names a cell that no LEF defines (see the error above)"
}
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$tech getDbUnitsPerMicron]

# floorplan, in sites and rows
set site 0.34
set row 2.72
set rows 8
set core_sites $::env(BLOCK_CORE_SITES)
set margin $::env(BLOCK_MARGIN)
set core_x0 $margin
set core_y0 $margin
set core_x1 [expr {$core_x0 + $core_sites * $site}]
set core_y1 [expr {$core_y0 + $rows * $row}]
set die_x1 [expr {$core_x1 + $margin}]
set die_y1 [expr {$core_y1 + $margin}]
initialize_floorplan -site slice -die_area [list 0 0 $die_x1 $die_y1] \
  -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]
make_tracks

# configuration column: every slice with a gcfg pin, one a row, each with a tap_cfg_1 on its left
set tap_master [[ord::get_db] findMaster tap_cfg_1]
if {$tap_master eq "NULL"} {
  fail "no LEF defines tap_cfg_1, so the configuration column's rows would have no gcfg tap"
}
set names {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {$master eq $tap_master} {
    fail "the flow places tap_cfg_1 beside each latch itself, so [$inst getName] must come out of the netlist"
  }
  if {[$master findMTerm gcfg] ne "NULL"} {
    lappend names [$inst getName]
  }
}
set latches {}
foreach name [lsort -dictionary $names] {
  lappend latches [$block findInst $name]
}
if {[llength $latches] != $rows} {
  fail "the configuration column holds $rows slices, one a row, but the netlist has [llength $latches] with a gcfg pin"
}

# check that the column fits in the core
set tap_width [expr {[$tap_master getWidth] / double($dbu)}]
set latch_width [expr {[[[lindex $latches 0] getMaster] getWidth] / double($dbu)}]
set column_width [expr {$tap_width + $latch_width}]
set column_sites [expr {round($column_width / $site)}]
if {$::env(BLOCK_COLUMN_SITE) + $column_sites > $core_sites} {
  fail "the configuration column, $column_sites sites from site $::env(BLOCK_COLUMN_SITE), runs past the core's $core_sites sites"
}

# The tap goes on the latch's left, where both gcfg straps lie 1.02 um apart, so the
# join below the core and the pin exclusion stay short.
set column_x [expr {$core_x0 + $::env(BLOCK_COLUMN_SITE) * $site}]
set taps {}
for {set index 0} {$index < $rows} {incr index} {
  set orient [expr {$index % 2 ? "MX" : "R0"}]
  set y [expr {round(($core_y0 + $index * $row) * $dbu)}]
  set tap [odb::dbInst_create $block $tap_master cfg_tap$index]
  if {$tap eq "NULL"} {
    fail "cannot create the configuration tap cfg_tap$index, because an instance of that name exists"
  }
  lappend taps $tap
  set latch [lindex $latches $index]
  foreach inst [list $tap $latch] x [list $column_x [expr {$column_x + $tap_width}]] {
    $inst setOrient $orient
    $inst setLocation [expr {round($x * $dbu)}] $y
    $inst setPlacementStatus FIRM
  }
}
set blockage [create_blockage -region [list $column_x $core_y0 [expr {$column_x + $column_width}] $core_y1]]

# taps and endcaps
tapcell -distance 14 -tapcell_master tap_1 -endcap_master tap_1

# OpenROAD ties each pin by the first rule written that matches it and skips the later
# ones as conflicts, so the latches' VNB rule must come before the VGND rule, and
# global_connect must never run with -force.
set latch_pattern "^([join [lmap inst $latches {regsub -all {\W} [$inst getName] {\\&}}] |])\$"
add_global_connection -net gcfg -inst_pattern $latch_pattern -pin_pattern {^VNB$} -ground
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
add_global_connection -net gcfg -pin_pattern {^gcfg$} -ground
global_connect

# Keep both met4 stripes, and so every met1-to-met4 via stack, off the column, because
# a stack's met2 reaches past the rail onto a gcfg strap. pdngen takes the offset to
# the first stripe's centre and the spacing between the stripes' edges, and a pitch of
# the core's width leaves one pair.
set stripe 1.6
set stripe_clear 2.0
set left_centre [expr {$column_x - $stripe_clear - $stripe / 2}]
set right_centre [expr {$column_x + $column_width + $stripe_clear + $stripe / 2}]
set spacing [expr {$right_centre - $left_centre - $stripe}]
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width $stripe -offset [expr {$left_centre - $core_x0}] \
  -spacing $spacing -pitch [expr {max(2 * ($stripe + $spacing), $core_x1 - $core_x0)}] \
  -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# place, keeping signal pins off the stretch of edge below both gcfg wires
set strap [[[lindex $latches end] findITerm gcfg] getBBox]
set strap_x0 [$strap xMin]
set strap_x1 [$strap xMax]
set strap_top [$strap yMax]
set tap_strap [[[lindex $taps end] findITerm gcfg] getBBox]
set tap_strap_x0 [$tap_strap xMin]
set tap_strap_x1 [$tap_strap xMax]
set tap_strap_top [$tap_strap yMax]

# The placer diverges (GPL-0305) at a target density of 0.6 with the column at its
# default site, so the target is 0.5.
set density 0.5
global_placement -skip_io -density $density
place_pins -hor_layers met3 -ver_layers met2 \
  -exclude bottom:[expr {$tap_strap_x0 / double($dbu) - 1.0}]-[expr {$strap_x1 / double($dbu) + 1.0}]
global_placement -density $density

# The library has no one-site spacer, so the placer keeps one-site gaps out.
detailed_placement
filler_placement {fill_4 fill_3 fill_2}

# Lift the blockage before the check, which takes a slice under it for one out of its row.
odb::dbBlockage_destroy $blockage
check_placement -verbose

# gcfg: one met2 wire over the latches' straps down to a pin on the bottom edge, one over
# the taps' straps, and a join between them in the margin below the core
set met2 [$tech findLayer met2]
set gcfg [$block findNet gcfg]
set wire [odb::dbSWire_create $gcfg ROUTED]
set strap_width [expr {$strap_x1 - $strap_x0}]
set join_y0 [expr {round($core_y0 / 2.0 * $dbu) - $strap_width / 2}]
set join_y1 [expr {$join_y0 + $strap_width}]
odb::dbSBox_create $wire $met2 $strap_x0 0 $strap_x1 $strap_top STRIPE
odb::dbSBox_create $wire $met2 $tap_strap_x0 $join_y0 $tap_strap_x1 $tap_strap_top STRIPE
odb::dbSBox_create $wire $met2 $tap_strap_x0 $join_y0 $strap_x1 $join_y1 STRIPE
set term [odb::dbBTerm_create $gcfg gcfg]
$term setSigType GROUND
$term setIoType INOUT
set pin [odb::dbBPin_create $term]
odb::dbBox_create $pin $met2 $strap_x0 0 $strap_x1 [expr {round(1.0 * $dbu)}]
$pin setPlacementStatus FIRM

# route
set_routing_layers -signal met1-met5
global_route -congestion_iterations 50
detailed_route -or_seed $::env(BLOCK_SEED) \
  -output_drc $out/route_drc.rpt -verbose 1

# stop on any antenna violation, because the library has no diode to repair one
set antenna_nets [check_antennas -report_file $out/antenna.rpt]
if {$antenna_nets > 0} {
  fail "$antenna_nets nets break the antenna rules (see $out/antenna.rpt)"
}

# write
write_db $out/column.odb
write_def $out/column.def
write_verilog $out/column.v

# report the floorplan figures
set core_area [expr {($core_x1 - $core_x0) * ($core_y1 - $core_y0)}]
set counts [dict create]
set placed_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if {[$master getType] ne "CORE_SPACER"} {
    set placed_area [expr {$placed_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
  }
}
puts [format "block: die %.2f x %.2f um, core %.2f x %.2f um, %d rows of %d sites" \
  $die_x1 $die_y1 [expr {$core_x1 - $core_x0}] [expr {$core_y1 - $core_y0}] $rows $core_sites]
puts [format "block: utilisation %.1f %% (slices and taps over the core, fillers left out)" \
  [expr {100.0 * $placed_area / $core_area}]]
dict for {name count} $counts {
  puts "block: $count $name"
}
