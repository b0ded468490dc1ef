# Checks of a placed DEF
#
# Environment: PLACED_DEF, PLACED_LEF (folder with site.lef and CELL.lef), PLACED_TECH (the kit's
# technology LEF), PLACED_CHECKS (any of rows, cells and routes).

proc fail {message} {
  puts stderr "placed: $message"
  exit 1
}

foreach name {PLACED_DEF PLACED_LEF PLACED_TECH PLACED_CHECKS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set checks $::env(PLACED_CHECKS)
if {$checks eq "" || [lsearch -all -inline -not -regexp $checks {^(rows|cells|routes)$}] ne ""} {
  fail "PLACED_CHECKS is '$checks', and it may name only rows, cells and routes"
}
source [file dirname [file normalize [info script]]]/checks.tcl
set row_cells {INV_S1 NAND2_S1 DFFR_S1 DFFR_N1 TIEHI TAP FILL}

# Libraries and placement
foreach lef [concat [list $::env(PLACED_TECH) $::env(PLACED_LEF)/site.lef] [lmap cell $row_cells {string cat $::env(PLACED_LEF)/$cell.lef}]] {
  if {![file readable $lef]} {
    fail "no LEF $lef"
  }
  read_lef $lef
}
if {![file readable $::env(PLACED_DEF)]} {
  fail "no DEF $::env(PLACED_DEF)"
}
if {[catch {read_def $::env(PLACED_DEF)} error]} {
  fail "$::env(PLACED_DEF) could not be read: $error"
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
  fail "$::env(PLACED_DEF) gave no block"
}

# Rows and counts
set counts [row_cell_counts $block $row_cells]
puts "placed: [llength [$block getRows]] rows, [join [lmap {cell count} $counts {string cat "$cell $count"}] {, }]"
set problems {}
if {"rows" in $checks} {
  lappend problems {*}[tap_row_problems $block TAP 88 44]
}
if {"cells" in $checks} {
  foreach cell $row_cells {
    if {[dict get $counts $cell] == 0} {
      lappend problems "the placement holds no $cell"
    }
  }
}
if {"routes" in $checks} {
  set unplaced [unplaced_instances $block]
  if {$unplaced ne ""} {
    lappend problems "[llength $unplaced] instances or ports are not placed: $unplaced"
  }
  set unrouted [unrouted_nets $block]
  if {$unrouted ne ""} {
    lappend problems "[llength $unrouted] nets are not routed: $unrouted"
  }
}
if {$problems ne ""} {
  fail [join $problems "\nplaced: "]
}
if {"rows" in $checks} {
  puts "placed: every row starts and ends with a TAP, and neighbouring TAPs stand within the pitch"
}
if {"cells" in $checks} {
  puts "placed: every row cell is placed"
}
if {"routes" in $checks} {
  puts "placed: every instance and port is placed, and every net is routed"
}
