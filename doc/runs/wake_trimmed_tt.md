# wake_trimmed_tt

Recorded by `make wake-trimmed-tt` (scripts/record_run.tcl), corner tt, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

The trim search at 27 C and 1.8 V finds code 30 (0.9973 MHz), and the wake bench runs at that code at the corner's own supply and temperature. CLK_OUT is loaded with 20 fF and READY with 10 fF.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 15.46 us | 25 us |
| ferr_pct | +0.006% | +/-1% |
| f_settled_mhz | 0.9973 MHz | |
| idd_ua, macro after ready | 5.70 uA | 6 uA at tt |
