# wake_trimmed_ff

Recorded by `make wake-trimmed-ff` (scripts/record_run.tcl), corner ff, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

The trim search at 27 C and 1.8 V finds code 60 (1.0018 MHz), and the wake bench runs at that code at the corner's own supply and temperature. CLK_OUT is loaded with 20 fF and READY with 10 fF.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 14.69 us | 25 us |
| ferr_pct | +0.002% | +/-1% |
| f_settled_mhz | 0.9716 MHz | |
| idd_ua, macro after ready | 7.63 uA | 6 uA at tt |
