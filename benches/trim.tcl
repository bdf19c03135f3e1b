set root [pwd]
lappend auto_path [file join $root lib]
package require odeum::trim
package require odeum::figures

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
  if {![info exists ::env($name)]} { error "$name is not set: run this bench through signoff" }
}
set work $::env(SIGNOFF_DIR)

# The oscillator deck at one code, on the cells that signoff supplies
set handle [open [file join $root benches osc.sp]]
set body [join [lrange [split [read $handle] \n] 1 end] \n]
close $handle
regsub -all -line {^\.include (?!/)} $body ".include $root/" body
if {![regsub -line {^\.param code=\d+$} $body {.param code=@CODE@} body]} {
  error "no .param code line in benches/osc.sp"
}

proc run_code {code} {
  global work body
  set deck [file join $work trim_$code.sp]
  set handle [open $deck w]
  puts $handle "odeum_core at trim code $code"
  puts $handle ".include $::env(SIGNOFF_HEADER)"
  puts $handle ".include $::env(SIGNOFF_NETLIST)"
  puts $handle [string map [list @CODE@ $code] $body]
  close $handle
  set log [file join $work trim_$code.log]
  # ngspice writes the deck's data files into its working folder
  cd $work
  if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    error "ngspice failed at code $code: $message"
  }
  set handle [open $log]
  set text [read $handle]
  close $handle
  set frequency [::odeum::figures::read_figure $text freq_mhz]
  puts "code $code: $frequency MHz"
  return $frequency
}

lassign [::odeum::trim::search run_code 1.0 29] code frequency
puts "freq_best_mhz = $frequency"
puts "best_code = $code"
