package provide odeum::jitter 1.0

namespace eval ::odeum::jitter {
  namespace export read_spectrum charge_noise period_jitter
  variable pi 3.141592653589793
}

# Spectrum table of (frequency, noise density) rows, as ngspice's wrdata writes it.
proc ::odeum::jitter::read_spectrum {text} {
  set rows {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    if {[llength $line] != 2} { error "expected two columns: $line" }
    lassign $line frequency density
    if {![string is double -strict $frequency] || ![string is double -strict $density]} {
      if {[llength $rows] == 0} continue  ;# a header line
      error "not a number: $line"
    }
    if {!($frequency > 0) || !($density >= 0)} { error "not a frequency and a density: $line" }
    lappend rows [list $frequency $density]
  }
  if {[llength $rows] < 2} { error "spectrum has fewer than two points" }
  return $rows
}

# RMS charge that a current noise of density A/sqrt(Hz) leaves after integration over
# a time T: the square root of the integral of S_I(f) (sin(pi f T) / (pi f))^2.
proc ::odeum::jitter::charge_noise {spectrum duration} {
  variable pi
  set sum 0.0
  set previous {}
  foreach row $spectrum {
    lassign $row frequency density
    set weight [expr {sin($pi * $frequency * $duration) / ($pi * $frequency)}]
    set value [expr {$density * $density * $weight * $weight}]
    if {$previous ne ""} {
      lassign $previous last_frequency last_value
      if {$frequency <= $last_frequency} { error "frequencies do not increase at $frequency" }
      set sum [expr {$sum + 0.5 * ($value + $last_value) * ($frequency - $last_frequency)}]
    }
    set previous [list $frequency $value]
  }
  return [expr {sqrt($sum)}]
}

# Period jitter in percent of the period. Each half period ends at one comparator
# decision, whose time moves by the comparator's input noise over the ramp slope and by
# the charge noise of the ramp current; a period holds two independent decisions.
proc ::odeum::jitter::period_jitter {comparator_noise spectrum ramp_current capacitance reference} {
  foreach {name value} [list comparator_noise $comparator_noise ramp_current $ramp_current \
                             capacitance $capacitance reference $reference] {
    if {![string is double -strict $value] || !($value > 0)} { error "$name must be positive: $value" }
  }
  set half_period [expr {2.0 * $reference * $capacitance / $ramp_current}]
  set slope [expr {$ramp_current / $capacitance}]
  set comparator_time [expr {$comparator_noise / $slope}]
  set ramp_time [expr {[charge_noise $spectrum $half_period] / $ramp_current}]
  set period_sigma [expr {sqrt(2.0 * ($comparator_time ** 2 + $ramp_time ** 2))}]
  return [list [expr {100.0 * $period_sigma / (2.0 * $half_period)}] $half_period $comparator_time $ramp_time]
}
