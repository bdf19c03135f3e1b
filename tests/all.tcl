package require tcltest

set log [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] odeum_tests.[pid].log]
::tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 \
  -outfile $log -errfile $log {*}$argv
::tcltest::runAllTests

set handle [open $log]
set text [read $handle]
close $handle
file delete $log
puts -nonewline $text

if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
  puts "no test summary found"
  exit 1
}
if {$total == 0} {
  puts "no test ran"
  exit 1
}
# Errors while sourcing a test file do not show in the counts
incr failed [regexp -all -line {^Test file error:} $text]
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
