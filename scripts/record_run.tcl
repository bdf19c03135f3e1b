# tclsh scripts/record_run.tcl RUN
# Runs one design-review run outside CI and records its figures in doc/runs/RUN.md.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require odeum::figures

set config benches/runs/odeum_runs.toml

proc read_text {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# signoff sim with its output. It also exits non-zero when a row misses, which a
# record must show rather than stop at, so only a run that did not finish is an error.
proc sim {what args} {
  if {[catch {exec signoff sim {*}$args 2>@1} output] && ![regexp -line {^Not a sign-off\.} $output]} {
    error "signoff sim $what failed: $output"
  }
  return $output
}

# One bench at one corner; returns the run's log text. Runs that go side by side
# need their own folders, given as -out FOLDER.
proc simulate {config bench corner args} {
  set name [file rootname [file tail $config]]
  set out [file join build signoff $name.sim.$bench]
  if {[lindex $args 0] eq "-out"} {
    set out [lindex $args 1]
    set args [lrange $args 2 end]
  }
  set output [sim "$bench at $corner" $config $bench --corner $corner --samples 0 --out $out {*}$args]
  # A run with --at parameters has them in its folder name
  # Command benches leave command.log, decks run.log
  set logs [glob -nocomplain [file join $out spec $bench $corner* run.log] [file join $out spec $bench $corner* command.log]]
  if {[llength $logs] != 1} { error "expected one run log of $bench at $corner, found [llength $logs]:\n$output" }
  return [read_text [lindex $logs 0]]
}

proc figure {text name} { return [::odeum::figures::read_figure $text $name] }

# A bench on COUNT fixed-seed samples at one corner, into build/runs/NAME; returns the
# samples' logs in order. Command benches leave command.log, decks run.log.
proc sample_logs {name bench corner count log args} {
  global config
  set out [file join build runs $name]
  sim "$bench on $count samples at $corner" $config $bench --corner $corner --samples $count -j 3 {*}$args --out $out
  set logs [lsort -dictionary [glob -nocomplain [file join $out spec $bench ${corner}*_sample_* $log]]]
  if {[llength $logs] != $count} { error "expected $count sample logs, found [llength $logs]" }
  return $logs
}

proc sample_name {log} { return [lindex [split [file tail [file dirname $log]] _] end] }

# The drawn cells that a configuration simulates extracted, as "the ramp and comparator cells"
proc extracted_views {config} {
  set names {}
  foreach {match name} [regexp -all -inline {\[\[cell\]\]\s*name = "odeum_(\w+)"\s*layout = "[^"]+"} [read_text $config]] {
    lappend names [string map {ota amplifier comp comparator} $name]
  }
  if {[llength $names] == 0} { return "with every cell on its schematic" }
  if {[llength $names] == 1} { return "with the $names cell extracted and the other cells on their schematics" }
  return "with the [join [lrange $names 0 end-1] {, }] and [lindex $names end] cells extracted and the other cells on their schematics"
}

# The wake bench's figures as rows of a record table
proc wake_rows {text} {
  return [list \
    "| Figure | Value | Limit |" "|---|---|---|" \
    "| ready_us | [format %.2f [figure $text ready_us]] us | 25 us |" \
    "| ferr_pct | [format %+.3f [figure $text ferr_pct]]% | +/-1% |" \
    "| f_settled_mhz | [format %.4f [figure $text f_settled_mhz]] MHz | |"]
}

proc record {run corner lines {views ""}} {
  global config
  if {$views eq ""} { set views [extracted_views $config] }
  file mkdir doc/runs
  set handle [open [file join doc runs $run.md] w]
  puts $handle "# $run"
  puts $handle ""
  puts $handle "Recorded by `make [string map {_ -} $run]` (scripts/record_run.tcl), corner $corner, $views."
  puts $handle ""
  puts $handle [join $lines \n]
  close $handle
  puts [join $lines \n]
}

set run [lindex $argv 0]
switch -- $run {
  mirror_unbalance {
    # Copy of the amplifier netlist with one PMOS output mirror unit 2% wider
    file mkdir build/runs
    set netlist [read_text build/odeum_ota.spice]
    # Both halves of the unit, so the whole unit is 2% wide
    if {[regsub -all -line {^(XMP6_[12] \S+ \S+ \S+ \S+ \S+ L=8) W=2 } $netlist {\1 W=2.04 } netlist] != 2} {
      error "no two XMP6 halves of W=2 L=8 in build/odeum_ota.spice"
    }
    set handle [open build/runs/odeum_ota_unbalanced.spice w]
    puts -nonewline $handle $netlist
    close $handle
    # Both runs take the amplifier's schematic, the only view that can be widened, even
    # where the configuration simulates the drawn amplifier
    set amplifier_drawn {\[\[cell\]\]\s*name = "odeum_ota"\s*layout = "[^"]+"\s*parasitics = "c"\s*}
    set text [read_text $config]
    regsub $amplifier_drawn $text "" text
    set handle [open build/runs/odeum_balanced.toml w]
    puts $handle [string map [list {name = "odeum_runs"} {name = "odeum_balanced"}] $text]
    close $handle
    set handle [open build/runs/odeum_unbalanced.toml w]
    puts $handle [string map [list {name = "odeum_runs"} {name = "odeum_unbalanced"}] $text]
    puts $handle "\n\[\[cell\]\]\nname = \"odeum_ota\"\nschematic = \"build/runs/odeum_ota_unbalanced.spice\""
    close $handle
    set nominal [figure [simulate build/runs/odeum_balanced.toml osc tt] freq_mhz]
    set unbalanced [figure [simulate build/runs/odeum_unbalanced.toml osc tt] freq_mhz]
    set shift [expr {100.0 * ($unbalanced / $nominal - 1)}]
    record $run tt [list \
      "The PMOS output mirror unit XMP6 of the loop amplifier (two halves of W 2) is drawn 2% wider (W 2.04 a half) and the osc bench is run against the nominal netlist." \
      "" \
      "| Netlist | freq_mhz |" "|---|---|" \
      "| nominal | [format %.5f $nominal] |" "| XMP6 2% wide | [format %.5f $unbalanced] |" \
      "" \
      "Frequency shift: [format %+.3f $shift]%. An unchopped output mirror would move f by half its error, 1.0%; the mirror units swap at every ramp phase, so the design expects a shift well under 0.2%."] \
      [extracted_views build/runs/odeum_balanced.toml]
  }
  ota_dc {
    set text [simulate $config ota_ac ss]
    record $run ss [list \
      "The ota_ac bench at ss (1.62 V, -40 C) holds the amplifier's output at 0.2 V in unity feedback." \
      "" \
      "| Figure | Value |" "|---|---|" \
      "| a0_db, output at 0.2 V | [format %.1f [figure $text a0_db]] |" \
      "| a0_op_db, output at the locked V_TH | [format %.1f [figure $text a0_op_db]] |" \
      "| pm_deg | [format %.1f [figure $text pm_deg]] |" \
      "" \
      "The architecture's budget asks for 70 dB or more with the output down to 0.2 V at this corner."]
  }
  wake_supply_ramp {
    set text [simulate $config wake_supply_ramp tt]
    record $run tt [list \
      "Both supplies ramp from 0 to 1.8 V in 50 us with EN tied to VDDD through 10 kOhm." \
      "" \
      "| Figure | Value |" "|---|---|" \
      "| READY after the supplies reach 1.62 V | [format %.2f [figure $text ready_after_supply_us]] us |" \
      "| first CLK_OUT rising edge after READY | [format %.0f [figure $text clk_after_ready_ns]] ns |" \
      "| 13th CLK_RAW edge after BIAS_OK, less READY | [format %.1f [figure $text edge13_minus_ready_ns]] ns |" \
      "| highest READY before BIAS_OK | [format %.3f [figure $text ready_max_before]] V |"]
  }
  wake_en_fall {
    # EN falls a quarter period after a CLK_OUT rising edge (high phase), then three quarters (low phase)
    set wake [simulate $config wake tt]
    set period [expr {1e-6 / [figure $wake f_settled_mhz]}]
    foreach {share phase} {0.25 high 0.75 low} {
      set t_fall [expr {[figure $wake t_start] + $share * $period}]
      set fall_us($phase) [format %.3f [expr {$t_fall * 1e6}]]
      set text($phase) [simulate $config wake_en_fall tt -out [file join build runs wake_en_fall_$phase] --at t_fall=$t_fall]
    }
    set lines [list \
      "EN falls a quarter period after a CLK_OUT rising edge, in the high phase at $fall_us(high) us, and in a second run three quarters of a period after it, in the low phase at $fall_us(low) us." \
      "" \
      "| Figure | High phase | Low phase |" "|---|---|---|"]
    foreach {name label format} {
      pulses_after_en "CLK_OUT pulses that start after EN falls" %.0f
      core_off_after_en_us "EN_CORE falls after EN, us" %.2f
      last_pulse_pct "last CLK_OUT pulse, share of the period, %" %.1f
      ready_fall_after_clk_ns "READY falls after the last CLK_OUT falling edge, ns" %.1f
      core_off_after_ready_ns "EN_CORE falls after READY, ns" %.1f
      clk_after_off "highest CLK_OUT from 5 ns after READY fell, V" %.3f
    } {
      lappend lines "| $label | [format $format [figure $text(high) $name]] | [format $format [figure $text(low) $name]] |"
    }
    record $run tt $lines
  }
  block_currents {
    file mkdir build/runs
    exec tclsh scripts/split_supplies.tcl spice/odeum_core.spice build/runs/odeum_core_split.spice
    set text [simulate $config block_currents tt]
    set lines [list "Each cell of odeum_core gets its own supply source; the core runs in lock at code 32." "" "| Cell | Current |" "|---|---|"]
    foreach {name label} {bias_ua bias ramp_ua "ramp and string" trim_ua "trim string logic" ota_ua "loop amplifier" comparators_ua "two comparators" latch_ua latch total_ua "core in all"} {
      lappend lines "| $label | [format %.3f [figure $text $name]] uA |"
    }
    record $run tt $lines
  }
  crossing {
    # One crossing corner of benches/runs/odeum_runs.toml: each block's shortest bench,
    # the trim search and osc at middle code and at the code that trims the case
    set corner [lindex $argv 1]
    set out [file join build runs crossing_$corner]
    set trim [simulate $config trim $corner -out $out/trim]
    set code [figure $trim best_code]
    set middle [simulate $config osc $corner -out $out/osc]
    set trimmed [simulate $config osc $corner -out $out/osc_code --at code=$code]
    set bias [simulate $config bias_start $corner -out $out/bias]
    set amplifier [simulate $config ota_ac $corner -out $out/ota]
    set comparator [simulate $config comp $corner -out $out/comp]
    set ramp [simulate $config ramp $corner -out $out/ramp]
    set string [simulate $config trim_dc $corner -out $out/trim_dc]
    set latch [simulate $config latch_seq $corner -out $out/latch]
    set run crossing_$corner
    record $run $corner [list \
      "| Bench | Figure | Value | Limit |" "|---|---|---|---|" \
      "| trim, 27 C and 1.8 V | best code, frequency | $code, [format %.4f [figure $trim freq_best_mhz]] MHz | 2 to 61, 0.995 to 1.005 MHz |" \
      "| osc, code 32 | freq_mhz, lock_pct | [format %.4f [figure $middle freq_mhz]] MHz, [format %+.2f [figure $middle lock_pct]]% | 0.70 to 1.45 MHz, +/-1% |" \
      "| osc, code $code | freq_mhz, lock_pct | [format %.4f [figure $trimmed freq_mhz]] MHz, [format %+.2f [figure $trimmed lock_pct]]% | +/-1% |" \
      "| bias_start | start_us, ok_us | [format %.2f [figure $bias start_us]] us, [format %.2f [figure $bias ok_us]] us | 5 us |" \
      "| ota_ac | pm_deg | [format %.1f [figure $amplifier pm_deg]] deg | 60 deg |" \
      "| comp | delay_ns | [format %.1f [figure $comparator delay_ns]] ns | 100 ns |" \
      "| ramp | droop_pct | [format %+.2f [figure $ramp droop_pct]]% | +/-1% |" \
      "| trim_dc | step_pct | [format %.3f [figure $string step_pct]]% | |" \
      "| latch_seq | failures | [format %.0f [figure $latch failures]] | 0 |"]
  }
  wake_code {
    # The wake bench at one code at one corner
    lassign [lrange $argv 1 2] corner code
    set text [simulate $config wake $corner -out [file join build runs wake_$corner\_$code] --at code=$code --at t_stop=46u]
    record wake_${corner}_code$code $corner [wake_rows $text]
  }
  wake_trimmed {
    # The trim search at one corner, then the wake bench at the code it finds
    set corner [lindex $argv 1]
    set out [file join build runs wake_trimmed_$corner]
    set trim [simulate $config trim $corner -out $out/trim]
    set code [figure $trim best_code]
    set text [simulate $config wake $corner -out $out/wake --at code=$code --at t_stop=46u]
    record $run\_$corner $corner [concat [list \
      "The trim search at 27 C and 1.8 V finds code $code ([format %.4f [figure $trim freq_best_mhz]] MHz), and the wake bench runs at that code at the corner's own supply and temperature. CLK_OUT is loaded with 20 fF and READY with 10 fF." \
      ""] [wake_rows $text] [list \
      "| idd_ua, macro after ready | [format %.2f [figure $text idd_ua]] uA | 6 uA at tt |"]]
  }
  wake_samples {
    # The wake bench on the 30 fixed-seed mismatch samples at tt
    set lines [list "| Sample | ready_us | ferr_pct |" "|---|---|---|"]
    set worst_ready 0.0
    set worst_error 0.0
    foreach log [sample_logs wake_samples wake tt 30 run.log] {
      set text [read_text $log]
      set ready [figure $text ready_us]
      set error [figure $text ferr_pct]
      set worst_ready [expr {max($worst_ready, $ready)}]
      set worst_error [expr {max($worst_error, abs($error))}]
      lappend lines "| [sample_name $log] | [format %.2f $ready] | [format %+.3f $error] |"
    }
    record $run tt [concat [list "Latest ready_us [format %.2f $worst_ready] us (limit 25 us), largest ferr_pct [format %.3f $worst_error]% (limit 1%)." ""] $lines]
  }
  spread_samples {
    # The osc bench on the 30 fixed-seed mismatch samples of the spread row, at tt and code 32
    set lines [list "| Sample | freq_mhz | lock_pct | duty_pct | peak_diff_pct |" "|---|---|---|---|---|"]
    set frequencies {}
    set duties {}
    foreach log [sample_logs spread_samples osc tt 30 run.log] {
      set text [read_text $log]
      set frequency [figure $text freq_mhz]
      set duty [figure $text duty_pct]
      lappend frequencies $frequency
      lappend duties $duty
      lappend lines "| [sample_name $log] | [format %.5f $frequency] | [format %+.3f [figure $text lock_pct]] | [format %.2f $duty] | [format %+.2f [figure $text peak_diff_pct]] |"
    }
    set mean [expr {[tcl::mathop::+ {*}$frequencies] / 30.0}]
    set squares 0.0
    foreach frequency $frequencies { set squares [expr {$squares + ($frequency - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / 29.0)}]
    set summary "Mean [format %.5f $mean] MHz, sigma/mean [format %.3f [expr {100 * $sigma / $mean}]]% (sample standard deviation), CLK_RAW duty [format %.2f [tcl::mathfunc::min {*}$duties]] to [format %.2f [tcl::mathfunc::max {*}$duties]]%."
    record $run "tt, code 32" [concat [list $summary ""] $lines]
  }
  comp_samples {
    # The comparator bench on 30 fixed-seed mismatch samples at ss. The bench's bias is a
    # bench source, so the samples carry the comparators' own mismatch, not the bias cell's.
    set lines [list "| Sample | delay_ns |" "|---|---|"]
    set delays {}
    foreach log [sample_logs comp_samples comp ss 30 run.log] {
      set delay [figure [read_text $log] delay_ns]
      lappend delays $delay
      lappend lines "| [sample_name $log] | [format %.1f $delay] |"
    }
    set over 0
    foreach delay $delays { incr over [expr {$delay > 100.0}] }
    set summary "Longest delay [format %.1f [tcl::mathfunc::max {*}$delays]] ns, shortest [format %.1f [tcl::mathfunc::min {*}$delays]] ns, $over of 30 over the 100 ns of comp_function."
    record $run ss [concat [list $summary ""] $lines]
  }
  trim_samples {
    # The trim search on 10 fixed-seed mismatch samples at one corner
    set corner [lindex $argv 1]
    set lines [list "| Sample | best code | freq_best_mhz | within 0.995 to 1.005 MHz |" "|---|---|---|---|"]
    set reached 0
    foreach log [sample_logs trim_samples_$corner trim $corner 10 command.log --at temp=27 --at vdd=1.8] {
      set text [read_text $log]
      set frequency [figure $text freq_best_mhz]
      set inside [expr {$frequency >= 0.995 && $frequency <= 1.005}]
      incr reached $inside
      lappend lines "| [sample_name $log] | [format %.0f [figure $text best_code]] | [format %.4f $frequency] | [expr {$inside ? "yes" : "no"}] |"
    }
    record trim_samples_$corner "$corner at 27 C and 1.8 V" [concat [list "$reached of 10 samples reach 0.995 to 1.005 MHz." ""] $lines]
  }
  default { error "unknown run: $run" }
}
