set root [pwd]
lappend auto_path [file join $root lib]
package require odeum::figures

set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build seq_tb]}]
file mkdir $work
set image [file join $work seq_tb.vvp]

exec iverilog -g2012 -Wall -o $image [file join $root rtl odeum_seq.sv] [file join $root tb seq_tb.sv] 2>@1
set log [exec vvp -n $image]
foreach line [split $log \n] {
  if {[string match FAIL* $line]} { puts $line }
}
puts "failures = [::odeum::figures::parse_failures $log]"
