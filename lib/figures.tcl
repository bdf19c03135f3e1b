package provide odeum::figures 1.0

namespace eval ::odeum::figures {
  namespace export read_figure parse_failures
}

# Value of "name = number" in a simulator or testbench log.
# A missing, doubled or non-numeric figure is an error, never a default.
proc ::odeum::figures::read_figure {text name} {
  set values {}
  foreach line [split $text \n] {
    if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
      lappend values $value
    }
  }
  if {[llength $values] == 0} { error "figure $name not found" }
  if {[llength $values] > 1} { error "figure $name printed [llength $values] times" }
  set value [lindex $values 0]
  if {![string is double -strict $value]} { error "figure $name is not a number: $value" }
  return $value
}

# Failure count of a self-checking testbench. Each FAIL line must be counted in the total.
proc ::odeum::figures::parse_failures {text} {
  set count [read_figure $text failures]
  if {![string is integer -strict $count] || $count < 0} { error "failure count is not a count: $count" }
  set fail_lines [regexp -all -line {^FAIL } $text]
  if {$fail_lines > $count} { error "$fail_lines FAIL lines against a count of $count" }
  return $count
}
