package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require odeum::trim
namespace import ::odeum::trim::*

# Frequency of a string whose code 29 runs at f29, 0.9% a code
proc string_frequency {f29 code} {
  set ::runs [expr {$::runs + 1}]
  return [expr {$f29 * pow(1.009, 29 - $code)}]
}

test best-1 {nearest frequency wins} -body {
  best_code {30 1.0100 31 1.0010 32 0.9920} 1.0
} -result 31

test best-2 {the same choice whatever the order of the codes} -body {
  best_code {32 0.9920 30 1.0100 31 1.0010} 1.0
} -result 31

test best-3 {a frequency below the target can win} -body {
  best_code {31 1.0040 32 0.9990} 1.0
} -result 32

test best-4 {a garbled frequency is an error} -body {
  best_code {31 1.0040 32 nan} 1.0
} -returnCodes error -match glob -result {code 32 has no valid frequency*}

test best-6 {a word in place of a frequency is an error} -body {
  best_code {31 1.0040 32 garbled} 1.0
} -returnCodes error -match glob -result {code 32 has no valid frequency*}

test best-5 {nothing to choose from is an error} -body {
  best_code {} 1.0
} -returnCodes error -result {no frequencies to choose from}

test search-1 {finds the nearest code from a fast start} -setup { set ::runs 0 } -body {
  lassign [search {string_frequency 1.05} 1.0 29] code frequency
  list $code [format %.4f $frequency] [expr {$::runs <= 4}]
} -result {34 1.0040 1}

test search-2 {finds the nearest code from a slow start} -setup { set ::runs 0 } -body {
  lassign [search {string_frequency 0.80} 1.0 29] code frequency
  list $code [format %.4f $frequency]
} -result {4 1.0009}

test search-3 {stops at the top code when the target is out of reach} -setup { set ::runs 0 } -body {
  lindex [search {string_frequency 1.60} 1.0 29] 0
} -result 63

test search-4 {stops at the bottom code when the target is out of reach} -setup { set ::runs 0 } -body {
  lindex [search {string_frequency 0.60} 1.0 29] 0
} -result 0

proc rising_frequency {code} { return [expr {0.9 + 0.01 * $code}] }

test search-5 {a frequency that rises with the code is an error} -body {
  search rising_frequency 1.0 29
} -returnCodes error -match glob -result {frequency does not*}

proc failing_run {code} { error "ngspice failed at code $code" }

test search-6 {a failed run stops the search} -body {
  search failing_run 1.0 29
} -returnCodes error -result {ngspice failed at code 29}

cleanupTests
