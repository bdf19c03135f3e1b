package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require odeum::figures
namespace import ::odeum::figures::*

test figure-1 {reads a figure among other lines} -body {
  read_figure "tready = 1.4e-05\nfreq_mhz = 0.9731\nidd_ua=4.20" freq_mhz
} -result 0.9731

test figure-2 {does not take a longer name for a shorter one} -body {
  read_figure "freq_mhz_raw = 2.0\nfreq_mhz = 1.0" freq_mhz
} -result 1.0

test figure-3 {a missing figure is an error} -body {
  read_figure "idd_ua = 4.2" freq_mhz
} -returnCodes error -result {figure freq_mhz not found}

test figure-4 {a garbled figure is an error} -body {
  read_figure "freq_mhz = 0.97MHz" freq_mhz
} -returnCodes error -match glob -result {*not a number*}

test figure-5 {a figure printed twice is an error} -body {
  read_figure "freq_mhz = 1.0\nfreq_mhz = 1.1" freq_mhz
} -returnCodes error -match glob -result {*printed 2 times}

test failures-1 {a clean bench counts zero} -body {
  parse_failures "failures = 0"
} -result 0

test failures-2 {FAIL lines are counted} -body {
  parse_failures "FAIL 10: runt pulse\nFAIL 20: unknown output\nfailures = 2"
} -result 2

test failures-3 {more FAIL lines than the count is an error} -body {
  parse_failures "FAIL 10: runt pulse\nFAIL 20: unknown output\nfailures = 1"
} -returnCodes error -match glob -result {2 FAIL lines*}

test failures-4 {a bench that never printed its count fails} -body {
  parse_failures "FAIL timeout"
} -returnCodes error -result {figure failures not found}

test failures-5 {a negative count is an error} -body {
  parse_failures "failures = -1"
} -returnCodes error -match glob -result {*not a count*}

cleanupTests
