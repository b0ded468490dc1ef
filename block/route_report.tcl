# Detailed-route report reader
#
# route_violations REPORT COUNTED: the violations that detailed_route wrote to REPORT, as a
# dict of type and count. Raises an error when the report is missing, when a violation has no
# type, or when the report's total differs from COUNTED, the count that detailed_route printed.
proc route_violations {report counted} {
  if {![file exists $report]} {
    error "detailed_route wrote no report $report"
  }
  set file [open $report]
  set text [read $file]
  close $file
  set violations [dict create]
  foreach {line type} [regexp -all -inline -line {^[ \t]*violation type:[ \t]*(\S.*?)[ \t]*$} $text] {
    dict incr violations $type
  }
  set entries [regexp -all -line {^[ \t]*violation type:} $text]
  set listed [tcl::mathop::+ 0 {*}[dict values $violations]]
  if {$listed != $entries} {
    error "$report holds [expr {$entries - $listed}] violations without a type"
  }
  if {$listed != $counted} {
    error "$report lists $listed violations, and detailed_route counted $counted"
  }
  return $violations
}
