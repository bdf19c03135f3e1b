# Sums the analysis time that every ngspice run of a sign-off printed, bench by bench.
# ngspice reports elapsed time there, so runs side by side read more than their CPU time.
set root [file dirname [file dirname [file normalize [info script]]]]
set totals [dict create]
set runs [dict create]
foreach log [glob -nocomplain [file join $root build signoff * spec * * *.log]] {
  set bench [file tail [file dirname [file dirname $log]]]
  set config [file tail [file dirname [file dirname [file dirname [file dirname $log]]]]]
  set handle [open $log]
  set text [read $handle]
  close $handle
  set found 0
  foreach {line seconds} [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $text] {
    if {![string is double -strict $seconds]} { error "unreadable analysis time in $log: $line" }
    incr found
    if {![dict exists $totals $config/$bench]} { dict set totals $config/$bench 0.0 }
    dict set totals $config/$bench [expr {[dict get $totals $config/$bench] + $seconds}]
  }
  if {$found} { dict incr runs $config/$bench }
}
if {[dict size $totals] == 0} { error "no analysis times found under build/signoff" }
puts [format "%-28s %6s %12s" bench runs "elapsed (s)"]
set sum 0.0
foreach key [lsort [dict keys $totals]] {
  set seconds [dict get $totals $key]
  set sum [expr {$sum + $seconds}]
  puts [format "%-28s %6d %12.0f" $key [dict get $runs $key] $seconds]
}
puts [format "%-28s %6s %12.0f" "all ngspice runs" "" $sum]
