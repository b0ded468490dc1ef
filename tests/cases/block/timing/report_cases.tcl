# Cases of the timing check's report readers
set timing_procs_only 1
source [file join [file dirname [file normalize [info script]]] .. .. .. .. block timing.tcl]
set failures 0
set count 0

proc expect_read {name wanted command} {
  incr ::count
  if {[catch {uplevel 1 $command} found]} {
    puts "report case $name: failed with '$found'"
    incr ::failures
  } elseif {$found ne $wanted} {
    puts "report case $name: read '$found', not '$wanted'"
    incr ::failures
  } else {
    puts "report case $name: read '$found'"
  }
}

proc expect_error {name wanted command} {
  incr ::count
  if {![catch {uplevel 1 $command} found]} {
    puts "report case $name: read '$found', and it must fail"
    incr ::failures
  } elseif {[string first $wanted $found] < 0} {
    puts "report case $name: failed with '$found', not '$wanted'"
    incr ::failures
  } else {
    puts "report case $name: fails with '$found'"
  }
}

# Read annotation reports
expect_read annotated {{} {}} {
  parse_annotation "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
}
expect_read unannotated {{_262_/Q clk} _301_/Y} {
  parse_annotation "Found 2 unannotated drivers.\n _262_/Q\n clk\nFound 1 partially unannotated drivers.\n _301_/Y\n  _262_/D\n"
}
expect_error empty "no count of unannotated drivers" {
  parse_annotation ""
}
expect_error no_partial_count "no count of partially unannotated drivers" {
  parse_annotation "Found 0 unannotated drivers.\n"
}
expect_error short_list "counts 2 unannotated drivers and lists 1" {
  parse_annotation "Found 2 unannotated drivers.\n _262_/Q\nFound 0 partially unannotated drivers.\n"
}
expect_error long_list "no count of partially unannotated drivers, but ' clk'" {
  parse_annotation "Found 1 unannotated drivers.\n _262_/Q\n clk\nFound 0 partially unannotated drivers.\n"
}
expect_error partial_count "counts 2 partially unannotated drivers and lists 1" {
  parse_annotation "Found 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n _301_/Y\n  _262_/D\n"
}
expect_error load_first "unparsed line '  _262_/D'" {
  parse_annotation "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n  _262_/D\n"
}
expect_error stray_line "unparsed line 'Warning: nokit'" {
  parse_annotation "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\nWarning: nokit\n"
}

# Read check_setup reports
expect_read constrained {} {
  parse_check_setup 1 ""
}
expect_read unconstrained {{1 {unconstrained endpoint} q} {2 {output ports missing set_output_delay} {q {signature[0]}}}} {
  parse_check_setup 0 "Warning: There is 1 unconstrained endpoint.\n  q\nWarning: There are 2 output ports missing set_output_delay.\n  q\n  signature\[0\]\n"
}
expect_read loop {{1 {combinational loop in the design} {gate/A {| loop cut point} gate/Y --------------------------------}}} {
  parse_check_setup 0 "Warning: There is 1 combinational loop in the design.\n  gate/A\n  | loop cut point\n  gate/Y\n  --------------------------------\n"
}
expect_error silent_problem "returned a problem and listed none" {
  parse_check_setup 0 ""
}
expect_error clean_problem "returned clean and listed 1 problems" {
  parse_check_setup 1 "Warning: There is 1 unconstrained endpoint.\n  q\n"
}
expect_error short_names "counts 2 unconstrained endpoints and lists 1" {
  parse_check_setup 0 "Warning: There are 2 unconstrained endpoints.\n  q\n"
}
expect_error stray_check_line "unparsed line 'Error: nokit'" {
  parse_check_setup 0 "Warning: There is 1 unconstrained endpoint.\n  q\nError: nokit\n"
}
expect_error name_first "unparsed line '  q'" {
  parse_check_setup 0 "  q\n"
}

# Find the clock's least and greatest arrival, in both orders
expect_read arrival_rising {2 {1e-11 a/CLK} {3e-11 b/CLK}} {
  arrival_range {a/CLK {1e-11 2e-11} b/CLK 3e-11}
}
expect_read arrival_falling {2 {1e-11 a/CLK} {3e-11 b/CLK}} {
  arrival_range {b/CLK 3e-11 a/CLK {2e-11 1e-11}}
}
expect_read arrival_none {0 {} {}} {
  arrival_range {}
}

if {$failures > 0} {
  puts "report cases: $failures of $count failed"
  exit 1
}
puts "report cases: all $count read or fail as they must"
