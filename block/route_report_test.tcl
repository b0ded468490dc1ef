# Tests of the detailed-route report reader
#
# tests/fixtures/pin_access/route_six_violations.drc was written by OpenROAD 26Q2's
# detailed_route -output_drc, stopped after its first iteration (-droute_end_iter 0), on the
# pin-access placement of the repaired cells; the router's own count was 6.
set here [file dirname [file normalize [info script]]]
source $here/route_report.tcl
set fixture $here/../tests/fixtures/pin_access/route_six_violations.drc
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] route_report_test.[pid]]
file mkdir $scratch
set failures 0

proc expect_dict {name report counted wanted} {
  if {[catch {route_violations $report $counted} found]} {
    puts "route report case $name: failed with '$found'"
    incr ::failures
  } elseif {[lsort -stride 2 $found] ne [lsort -stride 2 $wanted]} {
    puts "route report case $name: read '$found', not '$wanted'"
    incr ::failures
  } else {
    puts "route report case $name: read '$found'"
  }
}

proc expect_error {name report counted wanted} {
  if {![catch {route_violations $report $counted} found]} {
    puts "route report case $name: read '$found', and it must fail"
    incr ::failures
  } elseif {[string first $wanted $found] < 0} {
    puts "route report case $name: failed with '$found', not '$wanted'"
    incr ::failures
  } else {
    puts "route report case $name: fails with '$found'"
  }
}

proc write {name text} {
  set path $::scratch/$name
  set file [open $path w]
  puts -nonewline $file $text
  close $file
  return $path
}

expect_dict six $fixture 6 {Short 1 {Cut Short} 1 Recheck 4}
expect_error six_counted_five $fixture 5 "lists 6 violations, and detailed_route counted 5"
expect_error six_counted_seven $fixture 7 "lists 6 violations, and detailed_route counted 7"
set empty [write empty ""]
expect_dict empty $empty 0 {}
expect_error empty_counted_one $empty 1 "lists 0 violations, and detailed_route counted 1"
expect_error missing $scratch/none.drc 0 "wrote no report"
set file [open $fixture]
set text [read $file]
close $file
set blank [write blank_type [regsub {violation type: Short} $text {violation type:  }]]
expect_error blank_type $blank 6 "holds 1 violations without a type"

file delete -force $scratch
if {$failures > 0} {
  puts "route report cases: $failures failed"
  exit 1
}
puts "route report cases: all 7 read as they must"
