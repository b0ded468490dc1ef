# Release 1 block: place and route on ElstakSite
#
# Environment: BLOCK_LEF (folder with site.lef and CELL.lef), BLOCK_NETLIST, BLOCK_SDC,
# BLOCK_LIB (the tt Liberty), BLOCK_OUT (run folder), BLOCK_TECH (the kit's
# technology LEF), BLOCK_RCX (the kit's RC rules).

proc fail {message} {
  puts stderr "block: $message"
  exit 1
}

foreach name {BLOCK_LEF BLOCK_NETLIST BLOCK_SDC BLOCK_LIB BLOCK_OUT BLOCK_TECH BLOCK_RCX} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set out $::env(BLOCK_OUT)
set block_dir [file dirname [file normalize [info script]]]
source $block_dir/route_report.tcl
source $block_dir/checks.tcl
file mkdir $out

set row_cells {INV_S1 NAND2_S1 DFFR_S1 DFFR_N1 TIEHI TAP FILL}
set top bist

# Floorplan in sites and rows: four TAP pitches of 88 sites and an endcap, 16 rows
set pitch_sites 88
set edge_sites 44
set core_sites [expr {4 * $pitch_sites + 4}]
set core_rows 16
set margin 5.04

# One thread, so that every run places and routes alike
set_thread_count 1

# Libraries and netlist
foreach file [list $::env(BLOCK_TECH) $::env(BLOCK_LEF)/site.lef $::env(BLOCK_LIB) $::env(BLOCK_NETLIST) $::env(BLOCK_SDC) $::env(BLOCK_RCX)] {
  if {![file readable $file]} {
    fail "no file $file"
  }
}
read_lef $::env(BLOCK_TECH)
read_lef $::env(BLOCK_LEF)/site.lef
set db [ord::get_db]
foreach cell $row_cells {
  set lef $::env(BLOCK_LEF)/$cell.lef
  if {![file readable $lef]} {
    fail "no LEF $lef for cell $cell"
  }
  read_lef $lef
  if {[$db findMaster $cell] eq "NULL"} {
    fail "$lef holds no macro $cell"
  }
}
read_liberty $::env(BLOCK_LIB)
read_verilog $::env(BLOCK_NETLIST)
link_design $top
read_sdc $::env(BLOCK_SDC)

# Floorplan
set site_width 0.42
set row_height 5.04
set core_width [expr {$core_sites * $site_width}]
set core_height [expr {$core_rows * $row_height}]
initialize_floorplan -site ElstakSite \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin}] [expr {$core_height + 2 * $margin}]] \
  -core_area [list $margin $margin [expr {$core_width + $margin}] [expr {$core_height + $margin}]]
source $block_dir/tracks.tcl
set block [ord::get_db_block]
if {[llength [$block getRows]] != $core_rows} {
  fail "the floorplan has [llength [$block getRows]] rows, and $core_rows were asked for"
}

# Taps, checked row by row
tapcell -distance 18.48 -tapcell_master TAP -endcap_master TAP
set problems [tap_row_problems $block TAP $pitch_sites $edge_sites]
if {$problems ne ""} {
  fail "tapcell left rows that break the TAP pitch:\n  [join $problems "\n  "]"
}
puts "block: every row starts and ends with a TAP, at most $pitch_sites sites apart inside and $edge_sites in the top and bottom rows"

# Power: Metal1 rails on the rows, Metal4 straps joining them
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.84 -pitch 36.96 -offset 9.24
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# Placement, with the pins placed between a first pass and the final one
global_placement -density 0.75 -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.75
detailed_placement
if {[catch {check_placement -verbose} error]} {
  fail "detailed placement is not legal: $error"
}
filler_placement FILL
if {[catch {check_placement -verbose} error]} {
  fail "the placement with FILL is not legal: $error"
}

# Routing
set_routing_layers -signal Metal2-Metal5
global_route
set report $out/6_route.drc
file delete -force $report
set log ""
if {[catch {tee -variable log [list detailed_route -output_drc $report -verbose 1]} error]} {
  fail "detailed_route failed with '$error'"
}
set counts [regexp -all -inline {Number of violations = (\d+)} $log]
if {$counts eq ""} {
  fail "detailed_route printed no count of violations"
}
if {[catch {route_violations $report [lindex $counts end]} violations]} {
  fail $violations
}
set listed [tcl::mathop::+ 0 {*}[dict values $violations]]
set lengths [regexp -all -inline {Total wire length = (\d+) um} $log]
if {$lengths eq ""} {
  fail "detailed_route printed no wire length"
}
set wire_length [lindex $lengths end]
if {$listed > 0} {
  fail "detailed_route left $listed violations: $violations (see $report)"
}

# Unplaced instances and unrouted nets
set unplaced [unplaced_instances $block]
if {$unplaced ne ""} {
  fail "[llength $unplaced] instances or ports are not placed: [lrange $unplaced 0 9]"
}
set unrouted [unrouted_nets $block]
if {$unrouted ne ""} {
  fail "[llength $unrouted] nets are not routed: [lrange $unrouted 0 9]"
}

# Cell count
set counts [row_cell_counts $block $row_cells]
set missing [lmap cell $row_cells {if {[dict get $counts $cell] == 0} {set cell} else continue}]
if {$missing ne ""} {
  fail "the final database holds no [join $missing {, no }]"
}

# Final database and parasitics
write_db $out/6_final.odb
write_def $out/6_final.def
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BLOCK_RCX)
write_spef $out/6_final.spef

# Report
set core_area [expr {$core_width * $core_height}]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] ne "FILL"} {
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / 1e6}]
  }
}
set file [open $out/report.txt w]
puts $file "# Generated by block/flow.tcl"
puts $file [format "die: %.2f x %.2f um" [expr {$core_width + 2 * $margin}] [expr {$core_height + 2 * $margin}]]
puts $file [format "core: %.2f x %.2f um, %d rows of %d sites" $core_width $core_height $core_rows $core_sites]
puts $file [format "cell area without FILL: %.2f um2" $cell_area]
puts $file [format "utilisation: %.1f%%" [expr {100.0 * $cell_area / $core_area}]]
puts $file "wire length: $wire_length um"
dict for {cell count} $counts {
  puts $file "cells $cell: $count"
}
close $file
set file [open $out/report.txt]
puts -nonewline [read $file]
close $file
