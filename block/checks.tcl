# Checks of a placed block
#
# tap_row_problems BLOCK TAP INNER EDGE: the rows of BLOCK that break the TAP rule, one line
# each. Every row must start and end with an instance of TAP, and neighbouring TAPs may stand
# at most INNER sites apart (EDGE in the top and bottom rows), origin to origin. The kit's
# latch-up rules grow ties through the NWell that two abutted rows share, so they cannot see a
# row that is short of ties on its own.
proc tap_row_problems {block tap inner edge} {
  set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]
  if {$rows eq ""} {
    return [list "the block has no rows"]
  }
  set problems {}
  set taps {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tap} {
      lappend taps $inst
    }
  }
  set last [expr {[llength $rows] - 1}]
  set index 0
  foreach entry $rows {
    set row [lindex $entry 1]
    set site_width [[$row getSite] getWidth]
    set box [$row getBBox]
    set x_start [$box xMin]
    set x_end [$box xMax]
    set y [$box yMin]
    set limit [expr {($index == 0 || $index == $last) ? $edge : $inner}]
    set starts {}
    foreach inst $taps {
      set tap_box [$inst getBBox]
      set x [$tap_box xMin]
      if {[$tap_box yMin] == $y && $x >= $x_start && $x < $x_end} {
        lappend starts [list $x [$tap_box xMax]]
      }
    }
    set starts [lsort -integer -index 0 $starts]
    set name "row [$row getName] at y [expr {$y / 1000.0}] um"
    if {$starts eq ""} {
      lappend problems "$name holds no $tap"
    } else {
      if {[lindex $starts 0 0] != $x_start} {
        lappend problems "$name does not start with a $tap"
      }
      if {[lindex $starts end 1] != $x_end} {
        lappend problems "$name does not end with a $tap"
      }
      for {set i 1} {$i < [llength $starts]} {incr i} {
        set gap [expr {[lindex $starts $i 0] - [lindex $starts $i-1 0]}]
        if {$gap > $limit * $site_width} {
          lappend problems "$name has TAPs [expr {$gap / $site_width}] sites apart at x [expr {[lindex $starts $i-1 0] / 1000.0}] um, over $limit"
        }
      }
    }
    incr index
  }
  return $problems
}

# row_cell_counts BLOCK CELLS: a dict of each cell in CELLS and its number of instances
proc row_cell_counts {block cells} {
  set counts [dict create]
  foreach cell $cells {
    dict set counts $cell 0
  }
  foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {[dict exists $counts $master]} {
      dict incr counts $master
    }
  }
  return $counts
}

# unplaced_instances BLOCK: the names of the instances and ports of BLOCK that are not placed
proc unplaced_instances {block} {
  set names {}
  foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
      lappend names [$inst getName]
    }
  }
  foreach bterm [$block getBTerms] {
    if {[$bterm getFirstPinPlacementStatus] ni {PLACED FIRM LOCKED COVER}} {
      lappend names "port [$bterm getName]"
    }
  }
  return $names
}

# unrouted_nets BLOCK: the signal nets of BLOCK that join two pins or more and have no wire
proc unrouted_nets {block} {
  set names {}
  foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
      continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
      lappend names [$net getName]
    }
  }
  return $names
}
