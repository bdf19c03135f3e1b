package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require odeum::cycles
namespace import ::odeum::cycles::*

# Edge times of a clock that runs each listed frequency for one cycle
proc edges_of {frequencies} {
  set time 0.0
  set edges [list $time]
  foreach frequency $frequencies {
    set time [expr {$time + 1.0 / $frequency}]
    lappend edges $time
  }
  return $edges
}

# Ten cycles at 1.00, then the step response given, then sixty cycles at the final value
proc step_case {final response {ring {}}} {
  set list [lrepeat 10 1.0]
  lappend list {*}$response
  set tail [lrepeat [expr {60 - [llength $response]}] $final]
  set index 0
  foreach offset $ring {
    lset tail [expr {30 - [llength $response] - 1 + $index}] [expr {$final + $offset}]
    incr index
  }
  lappend list {*}$tail
  return [list [edges_of $list] [expr {10.0 + 1e-9}]]
}

test frequencies-1 {periods of 1 us read as 1 MHz} -body {
  lmap cycle [frequencies {0 1e-6 2e-6}] { format %.6g [lindex $cycle 1] }
} -result {1e+06 1e+06}

test frequencies-2 {edges that go back in time are an error} -body {
  frequencies {0 2e-6 1e-6}
} -returnCodes error -match glob -result {edge times do not increase*}

test frequencies-3 {one edge is too few} -body {
  frequencies {1e-6}
} -returnCodes error -match glob -result {need two or more edges*}

test step-1 {a 10% overshoot on a falling step} -body {
  lassign [step_case 0.96 {0.956}] edges t_step
  lassign [step_response $edges $t_step] overshoot ringing step
  list [format %.2f $overshoot] [format %.2f $ringing] [format %.2f $step]
} -result {10.00 0.00 -4.00}

test step-2 {a 10% overshoot on a rising step} -body {
  lassign [step_case 1.04 {1.044}] edges t_step
  lassign [step_response $edges $t_step] overshoot ringing step
  list [format %.2f $overshoot] [format %.2f $step]
} -result {10.00 4.00}

test step-3 {a one-sided approach has no overshoot} -body {
  lassign [step_case 0.96 {0.98 0.97 0.965}] edges t_step
  format %.2f [lindex [step_response $edges $t_step] 0]
} -result 0.00

test step-4 {ringing is the peak-to-peak spread over cycles 30 to 40} -body {
  lassign [step_case 0.96 {0.97} {0.0004 -0.0004}] edges t_step
  format %.2f [lindex [step_response $edges $t_step] 1]
} -result 2.00

test step-5 {too few cycles after the step is an error} -body {
  step_response [edges_of [lrepeat 20 1.0]] 10.0
} -returnCodes error -match glob -result {only * cycles after the step*}

test worst-1 {the worse step is taken, whichever comes first} -body {
  list [worst_step {{3.0 0.5} {7.0 0.2}}] [worst_step {{7.0 0.2} {3.0 0.5}}]
} -result {{7.0 0.5} {7.0 0.5}}

test worst-2 {no responses is an error} -body {
  worst_step {}
} -returnCodes error -result {no step responses}


test edges-1 {a rising crossing is interpolated between samples} -body {
  rising_edges_of_table "time v\n0 0\n1e-6 0\n2e-6 1.8\n3e-6 1.8\n4e-6 0\n5e-6 0\n6e-6 0.9\n7e-6 1.8" 0.9
} -result {1.5e-6 6e-6}

test edges-2 {falling crossings are not taken} -body {
  rising_edges_of_table "0 1.8\n1e-6 0\n2e-6 0" 0.9
} -result {}

test edges-3 {a garbled row is an error} -body {
  rising_edges_of_table "0 0\n1e-6 x" 0.9
} -returnCodes error -match glob -result {not a number*}

test edges-4 {an empty table is an error} -body {
  rising_edges_of_table "" 0.9
} -returnCodes error -result {no data rows}

test window-1 {edges between two times} -body {
  window {1 2 3 4 5} 2 4
} -result {2 3}

cleanupTests
