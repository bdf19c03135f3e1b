set root [pwd]
lappend auto_path [file join $root lib]
package require odeum::jitter
package require odeum::figures

if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set: run this through signoff" }
set dir $::env(SIGNOFF_DIR)
set handle [open [file join $dir run.log]]
set log [read $handle]
close $handle
set handle [open [file join $dir jitter_current.txt]]
set spectrum [::odeum::jitter::read_spectrum [read $handle]]
close $handle

set reference [::odeum::figures::read_figure $log v_r]
set comparator [expr {[::odeum::figures::read_figure $log vn_comp_uv] * 1e-6}]
set current [expr {abs([::odeum::figures::read_figure $log i_ramp_ua]) * 1e-6}]
set capacitance [expr {[::odeum::figures::read_figure $log c_ramp_pf] * 1e-12}]

lassign [::odeum::jitter::period_jitter $comparator $spectrum $current $capacitance $reference] \
  percent half_period comparator_time ramp_time
puts "Estimate from .noise, not a transient noise run: ngspice has no periodic noise analysis."
puts [format "half period %.1f ns, comparator %.3f ns and ramp charge %.3f ns rms a decision" \
  [expr {$half_period * 1e9}] [expr {$comparator_time * 1e9}] [expr {$ramp_time * 1e9}]]
puts "period_jitter_pct = [format %.5f $percent]"
