set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require odeum::figures

# OSCILLATOR AT TYPICAL
# The code is given so that only code 32 runs, and not the lock_codes row at 0 and 63 too.
set log [exec signoff sim signoff/odeum_wake.toml osc --corner tt --at code=32 --samples 0 2>@1]
set run [file join $root build signoff odeum_wake.sim.osc spec osc tt_code_32.0]
set handle [open [file join $run run.log]]
set text [read $handle]
close $handle
foreach name {freq_mhz lock_pct idd_ua duty_pct} {
  set value($name) [::odeum::figures::read_figure $text $name]
}
puts [format "odeum_core at tt, 1.8 V, 27 C, middle code 32 (amplifier, comparators and ramp cell extracted): %.4f MHz, lock %+.2f%%, %.2f uA, CLK_RAW duty %.1f%%" \
  $value(freq_mhz) $value(lock_pct) $value(idd_ua) $value(duty_pct)]

# PLOT OF THE LAST PERIODS
set data [file join $run osc_wave.txt]
if {![file exists $data]} { error "the osc bench wrote no waveform file" }
set image [file join $root build osc_typical.png]
set plot [open [file join $root build osc_typical.gp] w]
puts $plot "set terminal pngcairo size 800,450 font ',10'
set output '$image'
set xlabel 'time (us)'
set ylabel 'V'
set key outside right
set termoption noenhanced
set yrange \[-0.05:0.5\]
stats '$data' using 1 nooutput
set xrange \[(STATS_max - 3e-6) * 1e6 : STATS_max * 1e6\]
plot '$data' using (\$1 * 1e6):2 with lines title 'VA', \\
     '' using (\$1 * 1e6):3 with lines title 'VB', \\
     '' using (\$1 * 1e6):4 with lines lw 2 title 'V_TH', \\
     '' using (\$1 * 1e6):5 with lines dt 2 title 'V_R', \\
     '' using (\$1 * 1e6):(\$6 * 0.25) with lines title 'CLK_RAW / 4'"
close $plot
exec gnuplot [file join $root build osc_typical.gp]
puts "plot: $image"
