package provide odeum::cycles 1.0

namespace eval ::odeum::cycles {
  namespace export frequencies step_response worst_step rising_edges_of_table window
}

# Cycle frequencies from successive rising-edge times, each stamped with its end time.
proc ::odeum::cycles::frequencies {edges} {
  if {[llength $edges] < 2} { error "need two or more edges, got [llength $edges]" }
  set cycles {}
  set previous [lindex $edges 0]
  foreach edge [lrange $edges 1 end] {
    if {![string is double -strict $edge]} { error "edge time is not a number: $edge" }
    set period [expr {$edge - $previous}]
    if {$period <= 0} { error "edge times do not increase at $edge" }
    lappend cycles [list $edge [expr {1.0 / $period}]]
    set previous $edge
  }
  return $cycles
}

proc ::odeum::cycles::mean {values} {
  if {[llength $values] == 0} { error "no cycles to average" }
  return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Overshoot and ringing of a frequency step at time t_step, as percentages of the step.
# before: cycles averaged ahead of the step; settle: cycle numbers after the step that
# give the final value; ring: cycle numbers whose peak-to-peak spread is the ringing.
proc ::odeum::cycles::step_response {edges t_step {before 5} {settle {30 40}} {ring {30 40}}} {
  set ahead {}
  set after {}
  foreach cycle [frequencies $edges] {
    lassign $cycle time frequency
    if {$time <= $t_step} { lappend ahead $frequency } else { lappend after $frequency }
  }
  if {[llength $ahead] < $before} { error "only [llength $ahead] cycles before the step" }
  lassign $settle settle_first settle_last
  lassign $ring ring_first ring_last
  set needed [expr {max($settle_last, $ring_last)}]
  if {[llength $after] < $needed} { error "only [llength $after] cycles after the step, $needed needed" }

  set initial [mean [lrange $ahead end-[expr {$before - 1}] end]]
  set final [mean [lrange $after [expr {$settle_first - 1}] [expr {$settle_last - 1}]]]
  set step [expr {$final - $initial}]
  if {$step == 0} { error "the step did not move the frequency" }
  set sign [expr {$step > 0 ? 1 : -1}]

  # An approach from one side has no overshoot
  set overshoot 0.0
  foreach frequency $after {
    set overshoot [expr {max($overshoot, $sign * ($frequency - $final) / abs($step) * 100.0)}]
  }
  set window [lrange $after [expr {$ring_first - 1}] [expr {$ring_last - 1}]]
  set spread [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
  set ringing [expr {$spread / abs($step) * 100.0}]
  return [list $overshoot $ringing [expr {$step / $initial * 100.0}]]
}

# The worse of several step responses, figure by figure.
proc ::odeum::cycles::worst_step {responses} {
  if {[llength $responses] == 0} { error "no step responses" }
  set overshoot [tcl::mathfunc::max {*}[lmap response $responses { lindex $response 0 }]]
  set ringing [tcl::mathfunc::max {*}[lmap response $responses { lindex $response 1 }]]
  return [list $overshoot $ringing]
}

# Rising crossings of a threshold in a two-column table (time value), linearly interpolated.
proc ::odeum::cycles::rising_edges_of_table {text threshold} {
  set edges {}
  set previous {}
  set rows 0
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    if {[llength $line] != 2} { error "expected two columns: $line" }
    lassign $line time value
    if {![string is double -strict $time] || ![string is double -strict $value]} {
      if {$rows == 0 && $previous eq ""} continue  ;# a header line
      error "not a number: $line"
    }
    incr rows
    if {$previous ne ""} {
      lassign $previous last_time last_value
      if {$last_value < $threshold && $value >= $threshold} {
        lappend edges [expr {$last_time + ($threshold - $last_value) * ($time - $last_time) / ($value - $last_value)}]
      }
    }
    set previous [list $time $value]
  }
  if {$rows < 2} { error "no data rows" }
  return $edges
}

# Edges between two times.
proc ::odeum::cycles::window {edges from to} {
  return [lmap edge $edges { expr {$edge >= $from && $edge < $to ? $edge : [continue]} }]
}
