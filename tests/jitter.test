package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require odeum::jitter
namespace import ::odeum::jitter::*

# White current noise of a given density, 1 kHz to 10 GHz, 40 points a decade
proc white {density} {
  set rows {}
  for {set index 0} {$index <= 280} {incr index} {
    lappend rows [list [expr {1e3 * pow(10, $index / 40.0)}] $density]
  }
  return $rows
}

test charge-1 {white noise over T leaves sqrt(S T / 2)} -body {
  set sigma [charge_noise [white 1e-13] 500e-9]
  format %.2f [expr {$sigma / sqrt(1e-26 * 500e-9 / 2)}]
} -result 1.00

test charge-2 {four times the duration doubles the charge noise} -body {
  format %.2f [expr {[charge_noise [white 1e-13] 2e-6] / [charge_noise [white 1e-13] 500e-9]}]
} -result 2.00

test charge-3 {frequencies out of order are an error} -body {
  charge_noise {{1e6 1e-13} {1e5 1e-13}} 500e-9
} -returnCodes error -match glob -result {frequencies do not increase*}

test period-1 {comparator noise alone: sqrt 2 decisions a period} -body {
  # 0.5 uA into 0.5 pF is 1 V/us; V_R 0.25 V gives T_H 500 ns; 1 mV is then 1 ns a decision
  lassign [period_jitter 1e-3 [white 0.0] 0.5e-6 0.5e-12 0.25] percent half_period
  list [format %.4f $percent] [format %.3g $half_period]
} -result {0.1414 5e-07}

test period-2 {the ramp term adds in quadrature} -body {
  # sigma_q = sqrt(S T / 2) = 5e-17 C for S = 1e-26, so 0.1 ns a decision at 0.5 uA
  lassign [period_jitter 1e-3 [white 1e-13] 0.5e-6 0.5e-12 0.25] percent - comparator ramp
  list [format %.4f $percent] [format %.3g $comparator] [format %.2g $ramp]
} -result {0.1421 1e-09 1e-10}

test period-3 {a missing capacitance is an error} -body {
  period_jitter 1e-3 [white 1e-13] 0.5e-6 "" 0.25
} -returnCodes error -match glob -result {capacitance must be positive*}

test spectrum-1 {a header line is skipped and rows are read} -body {
  read_spectrum "frequency onoise\n1e3 2e-13\n1e4 1e-13\n"
} -result {{1e3 2e-13} {1e4 1e-13}}

test spectrum-2 {a garbled row is an error} -body {
  read_spectrum "1e3 2e-13\n1e4 x\n"
} -returnCodes error -match glob -result {not a number*}

test spectrum-3 {one point is too few} -body {
  read_spectrum "1e3 2e-13\n"
} -returnCodes error -result {spectrum has fewer than two points}

cleanupTests
