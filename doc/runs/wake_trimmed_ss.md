# wake_trimmed_ss

Recorded by `make wake-trimmed-ss` (scripts/record_run.tcl), corner ss, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

The trim search at 27 C and 1.8 V finds code 3 (1.0006 MHz), and the wake bench runs at that code at the corner's own supply and temperature. CLK_OUT is loaded with 20 fF and READY with 10 fF.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 17.13 us | 25 us |
| ferr_pct | +0.007% | +/-1% |
| f_settled_mhz | 1.0250 MHz | |
| idd_ua, macro after ready | 4.29 uA | 6 uA at tt |
