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

# One bench at one corner; returns the run's log text
proc simulate {config bench corner args} {
  set name [file rootname [file tail $config]]
  if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 {*}$args 2>@1} output]} {
    error "signoff sim $bench at $corner failed: $output"
  }
  # A run with --at parameters has them in its folder name
  set logs [glob -nocomplain [file join build signoff $name.sim.$bench spec $bench $corner* run.log]]
  if {[llength $logs] != 1} { error "expected one run log of $bench at $corner, found [llength $logs]:\n$output" }
  return [read_text [lindex $logs 0]]
}

proc figure {text name} { return [::odeum::figures::read_figure $text $name] }

proc record {run corner lines} {
  file mkdir doc/runs
  set handle [open [file join doc runs $run.md] w]
  puts $handle "# $run"
  puts $handle ""
  puts $handle "Recorded by `make [string map {_ -} $run]` (scripts/record_run.tcl), schematic netlists, corner $corner."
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
    if {![regsub -line {^(XMP6 \S+ \S+ \S+ \S+ \S+ L=8) W=4 } $netlist {\1 W=4.08 } netlist]} {
      error "no XMP6 W=4 L=8 line in build/odeum_ota.spice"
    }
    set handle [open build/runs/odeum_ota_unbalanced.spice w]
    puts -nonewline $handle $netlist
    close $handle
    set handle [open build/runs/odeum_unbalanced.toml w]
    puts $handle [string map [list {name = "odeum_runs"} {name = "odeum_unbalanced"}] [read_text $config]]
    puts $handle "\n\[\[cell\]\]\nname = \"odeum_ota\"\nschematic = \"build/runs/odeum_ota_unbalanced.spice\""
    close $handle
    set nominal [figure [simulate $config osc tt] freq_mhz]
    set unbalanced [figure [simulate build/runs/odeum_unbalanced.toml osc tt] freq_mhz]
    set shift [expr {100.0 * ($unbalanced / $nominal - 1)}]
    record $run tt [list \
      "The PMOS output mirror unit XMP6 of the loop amplifier is drawn 2% wider (W 4.08 in place of 4) and the osc bench is run against the nominal netlist." \
      "" \
      "| Netlist | freq_mhz |" "|---|---|" \
      "| nominal | [format %.5f $nominal] |" "| XMP6 2% wide | [format %.5f $unbalanced] |" \
      "" \
      "Frequency shift: [format %+.3f $shift]%. An unchopped output mirror would move f by half its error, 1.0%; the mirror units swap at every ramp phase, so the design expects a shift well under 0.2%."]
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
    set wake [simulate $config wake tt]
    set period [expr {1e-6 / [figure $wake f_settled_mhz]}]
    set t_fall [expr {[figure $wake t_start] + 0.25 * $period}]
    set text [simulate $config wake_en_fall tt --at t_fall=$t_fall]
    record $run tt [list \
      "EN falls a quarter period after a CLK_OUT rising edge, at [format %.3f [expr {$t_fall * 1e6}]] us." \
      "" \
      "| Figure | Value |" "|---|---|" \
      "| last CLK_OUT pulse, share of the period | [format %.1f [figure $text last_pulse_pct]]% |" \
      "| READY falls after the last CLK_OUT falling edge | [format %.1f [figure $text ready_fall_after_clk_ns]] ns |" \
      "| EN_CORE falls after READY | [format %.1f [figure $text core_off_after_ready_ns]] ns |" \
      "| highest CLK_OUT from 5 ns after READY fell | [format %.3f [figure $text clk_after_off]] V |"]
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
  default { error "unknown run: $run" }
}
