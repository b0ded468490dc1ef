# Timing of the routed block at tt and ss

# Report the failure and stop
proc fail {message} {
  puts stderr "timing: $message"
  exit 1
}

# Run a command with OpenSTA's report captured
# Stop on any error, and on any warning unless the command reports in warnings as check_setup
# does: a black box, a pin that the SPEF names and the netlist lacks, or an SDC object not
# found would otherwise leave paths untimed.
proc captured {label command {warnings fail}} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $command} result]
  set text [sta::redirect_string_end]
  if {$failed} {
    set first [lindex [split $result \n] 0]
    fail "$label failed: [regsub {^Error:? *} $first {}]"
  }
  foreach line [split $text \n] {
    if {$warnings eq "fail" && [string match -nocase warning* $line]} {
      fail "$label warned: $line"
    }
  }
  return [list $result $text]
}

# Format counts, times and names
proc plural {count one many} {
  if {$count == 1} {
    return "$count $one"
  }
  return "$count $many"
}

proc ns {seconds} {
  format %.3f [expr {$seconds * 1e9}]
}

proc listing {names} {
  set shown [lrange $names 0 4]
  if {[llength $names] > 5} {
    lappend shown "and [expr {[llength $names] - 5}] more"
  }
  join $shown {, }
}

# Read report_parasitic_annotation -report_unannotated into the unannotated and the partly
# annotated drivers
proc parse_annotation {text} {
  set lines [split [string trimright $text \n] \n]
  set index 0
  if {![regexp {^Found (\d+) unannotated drivers?\.$} [lindex $lines $index] -> count]} {
    error "no count of unannotated drivers, but '[lindex $lines $index]'"
  }
  incr index
  set unannotated {}
  for {set listed 0} {$listed < $count} {incr listed} {
    set line [lindex $lines $index]
    if {![regexp {^ (\S+)$} $line -> pin]} {
      error "counts $count unannotated drivers and lists $listed, then '$line'"
    }
    lappend unannotated $pin
    incr index
  }
  if {![regexp {^Found (\d+) partially unannotated drivers?\.$} [lindex $lines $index] -> count]} {
    error "no count of partially unannotated drivers, but '[lindex $lines $index]'"
  }
  incr index
  set partial {}
  for {} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    if {[regexp {^ (\S+)$} $line -> pin]} {
      lappend partial $pin
    } elseif {![regexp {^  \S+$} $line] || $partial eq ""} {
      error "unparsed line '$line' among the partially unannotated drivers"
    }
  }
  if {[llength $partial] != $count} {
    error "counts $count partially unannotated drivers and lists [llength $partial]"
  }
  return [list $unannotated $partial]
}

# Read check_setup -verbose into each problem's count, description and objects
proc parse_check_setup {clean text} {
  set problems {}
  foreach line [split [string trimright $text \n] \n] {
    if {[regexp {^Warning: There (?:is|are) (\d+) (.+)\.$} $line -> count what]} {
      lappend problems [list $count $what {}]
    } elseif {[regexp {^  (\S.*)$} $line -> name] && $problems ne ""} {
      lset problems end 2 [concat [lindex $problems end 2] [list $name]]
    } else {
      error "unparsed line '$line'"
    }
  }
  foreach problem $problems {
    lassign $problem count what names
    if {![string match *loop* $what] && [llength $names] != $count} {
      error "counts $count $what and lists [llength $names]"
    }
  }
  if {$clean && $problems ne ""} {
    error "returned clean and listed [llength $problems] problems"
  }
  if {!$clean && $problems eq ""} {
    error "returned a problem and listed none"
  }
  return $problems
}

# Find every driver, and whether its net has a load other than itself
proc drivers {} {
  set drivers [dict create]
  foreach net [get_nets -hierarchical *] {
    set sources {}
    set loads {}
    foreach pin [get_pins -of_objects $net] {
      set direction [get_property $pin direction]
      if {$direction in {output tristate bidirect}} {
        lappend sources [get_full_name $pin]
      }
      if {$direction in {input bidirect}} {
        lappend loads [get_full_name $pin]
      }
    }
    foreach port [get_ports -quiet -of_objects $net] {
      set direction [get_property $port direction]
      if {$direction in {input bidirect}} {
        lappend sources [get_full_name $port]
      }
      if {$direction in {output tristate bidirect}} {
        lappend loads [get_full_name $port]
      }
    }
    foreach source $sources {
      dict set drivers $source [expr {[lsearch -exact -not $loads $source] >= 0}]
    }
  }
  foreach pin [get_pins -hierarchical *] {
    set name [get_full_name $pin]
    if {[get_property $pin direction] in {output tristate bidirect} && ![dict exists $drivers $name]} {
      dict set drivers $name 0
    }
  }
  return $drivers
}

# List every endpoint's worst path at one corner, as slack, pin, check, and the capturing
# clock pin with the clock's arrival there
proc endpoints {corner min_max} {
  set ends {}
  foreach end [find_timing_paths -corner $corner -path_delay $min_max \
                 -group_path_count $sta::group_path_count_max -endpoint_path_count 1] {
    set clock_path [$end target_clk_path]
    if {$clock_path eq "NULL"} {
      set clock_pin ""
      set clock_arrival ""
    } else {
      set clock_pin [get_full_name [$clock_path pin]]
      set clock_arrival [$end target_clk_delay]
    }
    lappend ends [list [$end slack] [get_full_name [$end pin]] [$end check_role] $clock_pin $clock_arrival]
  }
  lsort -real -index 0 $ends
}

# The clock pins' count and their least and greatest arrival, each as value and pin, from a
# dict of each pin's arrivals
proc arrival_range {arrivals} {
  set least ""
  set greatest ""
  dict for {pin values} $arrivals {
    foreach value $values {
      if {$least eq "" || $value < [lindex $least 0]} {
        set least [list $value $pin]
      }
      if {$greatest eq "" || $value > [lindex $greatest 0]} {
        set greatest [list $value $pin]
      }
    }
  }
  list [dict size $arrivals] $least $greatest
}

# Stop here for the report cases
if {[info exists timing_procs_only]} {
  return
}
fconfigure stdout -buffering line

# Read the settings
foreach name {TIMING_NETLIST TIMING_SPEF TIMING_OUT TIMING_TOP TIMING_SDC TIMING_LIB_TT TIMING_LIB_SS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    fail "$name is not set"
  }
}
set netlist $env(TIMING_NETLIST)
set spef $env(TIMING_SPEF)
set out $env(TIMING_OUT)
set top $env(TIMING_TOP)
set sdc $env(TIMING_SDC)
set corners {tt ss}
set liberty [dict create tt $env(TIMING_LIB_TT) ss $env(TIMING_LIB_SS)]

# Check the inputs
foreach corner $corners {
  if {![file readable [dict get $liberty $corner]]} {
    fail "no Liberty [dict get $liberty $corner] for $corner"
  }
}
if {![file readable $netlist]} {
  fail "no netlist $netlist"
}
if {![file readable $sdc]} {
  fail "no SDC $sdc"
}
if {$spef ne "none" && ![file readable $spef]} {
  fail "no SPEF $spef"
}
file mkdir $out
set report [file join $out timing.txt]
file delete -force $report

# Read the libraries
define_corners {*}$corners
foreach corner $corners {
  puts "$corner: reading [dict get $liberty $corner]"
  captured "read_liberty of $corner" {read_liberty -corner $corner [dict get $liberty $corner]}
}

# Read the netlist and constraints
puts "reading $netlist"
captured read_verilog {read_verilog $netlist}
captured "link_design $top" {link_design $top}
puts "reading $sdc"
captured read_sdc {read_sdc $sdc}
set clocks [all_clocks]
if {$clocks eq ""} {
  fail "$sdc defines no clock"
}
set_propagated_clock $clocks

# Time recovery and removal on RN with setup and hold
set sta_recovery_removal_checks_enabled 1
if {![sta::recovery_removal_checks_enabled]} {
  fail "OpenSTA does not time recovery and removal"
}

# Read the parasitics
# The kit's RC rules hold a single process corner, so ss reads the same typical wire RC as tt.
if {$spef eq "none"} {
  puts "no SPEF: the wires carry no parasitics"
} else {
  foreach corner $corners {
    puts "$corner: reading $spef"
    lassign [captured "read_spef of $corner" {read_spef -corner $corner $spef}] read
    if {!$read} {
      fail "read_spef of $corner could not read $spef"
    }
  }
}

# Check the annotation
# A driver without a load, such as a supply port that connects to nothing, needs no parasitics.
set failures {}
set drivers [drivers]
set loaded [dict filter $drivers value 1]
foreach corner $corners {
  puts "$corner: checking the annotation of [dict size $loaded] drivers with a load"
  if {$spef eq "none"} {
    set command {report_parasitic_annotation -report_unannotated}
  } else {
    set command {report_parasitic_annotation -name $corner -report_unannotated}
  }
  lassign [captured "report_parasitic_annotation of $corner" $command] -> text
  if {[catch {parse_annotation $text} parsed]} {
    fail "report_parasitic_annotation of $corner $parsed"
  }
  lassign $parsed unannotated partial
  set missing {}
  foreach pin [concat $unannotated $partial] {
    if {![dict exists $drivers $pin]} {
      fail "report_parasitic_annotation of $corner names $pin, which drives no net of $top"
    }
  }
  foreach pin $unannotated {
    if {[dict get $drivers $pin]} {
      lappend missing $pin
    }
  }
  dict set annotation $corner [list \
    [expr {[dict size $loaded] - [llength $missing] - [llength $partial]}] \
    [llength $missing] [llength $partial] [expr {[llength $unannotated] - [llength $missing]}]]
  if {$missing ne ""} {
    lappend failures "[plural [llength $missing] {driver with a load has} {drivers with a load have}] no parasitics at $corner: [listing $missing]"
  }
  if {$partial ne ""} {
    lappend failures "[plural [llength $partial] {driver has} {drivers have}] loads without parasitics at $corner: [listing $partial]"
  }
}

# Time every endpoint
set checks {max setup min hold}
foreach corner $corners {
  foreach {min_max check} $checks {
    puts "$corner: timing $check"
    lassign [captured "find_timing_paths at $corner" {endpoints $corner $min_max}] ends
    dict set timed $corner $check $ends
  }
}

# Check for infinite slack
# Flip-flops without arcs leave no path to time, and OpenSTA then reports a slack of 1e30 and
# exits cleanly.
foreach corner $corners {
  foreach {min_max check} $checks {
    set ends [dict get $timed $corner $check]
    set worst [lindex $ends 0 0]
    if {$ends eq ""} {
      lappend failures "$check slack at $corner is infinite: no endpoint has a timed path"
    } elseif {!($worst < 1e20)} {
      lappend failures "$check slack at $corner is infinite ($worst s) at [lindex $ends 0 1]"
    }
  }
}

# Check for unconstrained endpoints
puts "checking the constraints"
lassign [captured check_setup {check_setup -verbose} keep] clean text
if {[catch {parse_check_setup $clean $text} problems]} {
  fail "check_setup $problems"
}
if {$problems ne ""} {
  lappend failures "check_setup found [join [lmap problem $problems {
    lassign $problem count what names
    string cat "$count $what ([listing $names])"
  }] {; }]"
}

# Check the sign of the slack
foreach corner $corners {
  foreach {min_max check} $checks {
    set ends [dict get $timed $corner $check]
    if {$ends ne "" && [lindex $ends 0 0] < 0} {
      lassign [lindex $ends 0] slack pin role
      lappend failures "$check slack at $corner is [ns $slack] ns at $pin ($role)"
    }
  }
}

# Find the clock's arrival at the flip-flops
set clock_pins [llength [all_registers -clock_pins]]
foreach corner $corners {
  set arrivals [dict create]
  foreach {min_max check} $checks {
    foreach end [dict get $timed $corner $check] {
      lassign $end slack pin role clock_pin clock_arrival
      if {$clock_pin ne ""} {
        dict lappend arrivals $clock_pin $clock_arrival
      }
    }
  }
  dict set clock_spread $corner [arrival_range $arrivals]
}

# Write the report
set file [open $report w]
puts $file "# Timing of $top at [join $corners { and }]"
puts $file "netlist: $netlist"
puts $file "spef: $spef"
puts $file "sdc: $sdc"
foreach corner $corners {
  puts $file "liberty $corner: [dict get $liberty $corner]"
}
foreach clock $clocks {
  puts $file "clock [get_name $clock]: period [format %.3f [get_property $clock period]] ns, propagated"
}
puts $file "drivers with a load: [dict size $loaded]"
foreach corner $corners {
  lassign [dict get $annotation $corner] annotated missing partial unloaded
  puts $file "annotated drivers $corner: $annotated of [dict size $loaded], $missing without parasitics,\
    $partial partly annotated; [plural $unloaded driver drivers] without a load unannotated"
}
if {$problems eq ""} {
  puts $file "check_setup: no problem"
} else {
  foreach problem $problems {
    puts $file "check_setup: [lindex $problem 0] [lindex $problem 1]: [join [lindex $problem 2] { }]"
  }
}
foreach corner $corners {
  foreach {min_max check} $checks {
    set ends [dict get $timed $corner $check]
    if {$ends eq ""} {
      puts $file "worst $check slack $corner: infinite, no timed endpoint"
      continue
    }
    lassign [lindex $ends 0] slack pin role
    puts $file "worst $check slack $corner: [ns $slack] ns at $pin ($role), [llength $ends] endpoints"
    set roles [dict create]
    foreach end $ends {
      lassign $end slack pin role
      if {![dict exists $roles $role]} {
        dict set roles $role [list $slack $pin]
      }
    }
    dict for {role worst} $roles {
      puts $file "  $role: [ns [lindex $worst 0]] ns at [lindex $worst 1]"
    }
  }
}
foreach corner $corners {
  lassign [dict get $clock_spread $corner] count least greatest
  if {$count == 0} {
    puts $file "clock arrival $corner: no flip-flop clock pin captures a timed path"
    continue
  }
  puts $file "clock arrival $corner: least [ns [lindex $least 0]] ns at [lindex $least 1],\
    greatest [ns [lindex $greatest 0]] ns at [lindex $greatest 1],\
    spread [ns [expr {[lindex $greatest 0] - [lindex $least 0]}]] ns\
    over $count of $clock_pins flip-flop clock pins"
}
if {$failures eq ""} {
  puts $file "failed checks: none"
} else {
  puts $file "failed checks: [llength $failures]"
  foreach failure $failures {
    puts $file "  $failure"
  }
}
puts $file "\n# Worst paths"
close $file
foreach corner $corners {
  foreach {min_max check} $checks {
    set file [open $report a]
    puts $file "\n## $check at $corner"
    close $file
    report_checks -corner $corner -path_delay $min_max -group_path_count 1 \
      -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $report
  }
}
puts "wrote $report"

# Give the verdict
if {$failures ne ""} {
  set first [lindex $failures 0]
  if {[llength $failures] > 1} {
    append first " ([plural [expr {[llength $failures] - 1}] {more failed check} {more failed checks}] in $report)"
  }
  fail $first
}
set summary {}
foreach {min_max check} $checks {
  set worst ""
  foreach corner $corners {
    set slack [lindex [dict get $timed $corner $check] 0 0]
    if {$worst eq "" || $slack < [lindex $worst 0]} {
      set worst [list $slack $corner]
    }
  }
  lappend summary "worst $check slack [ns [lindex $worst 0]] ns at [lindex $worst 1]"
}
puts "timing: $top meets setup and hold at [join $corners { and }], [join $summary {, }]"
