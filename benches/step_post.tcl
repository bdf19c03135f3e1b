set root [pwd]
lappend auto_path [file join $root lib]
package require odeum::cycles

if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set: run this through signoff" }
set handle [open [file join $::env(SIGNOFF_DIR) step_clk.txt]]
set text [read $handle]
close $handle

# Step times of benches/step.sp
set t_up 14e-6
set t_down 69e-6

set edges [::odeum::cycles::rising_edges_of_table $text 0.9]
set up [::odeum::cycles::step_response [::odeum::cycles::window $edges 0 $t_down] $t_up]
set down [::odeum::cycles::step_response [::odeum::cycles::window $edges $t_up 1] $t_down]
lassign [::odeum::cycles::worst_step [list $up $down]] overshoot ringing
puts "step up [format %.2f [lindex $up 2]]%: overshoot [format %.2f [lindex $up 0]]%, ringing [format %.2f [lindex $up 1]]%"
puts "step down [format %.2f [lindex $down 2]]%: overshoot [format %.2f [lindex $down 0]]%, ringing [format %.2f [lindex $down 1]]%"
puts "overshoot_pct = [format %.3f $overshoot]"
puts "ring_pct = [format %.3f $ringing]"
