# wake_tt_code0

Recorded by `make wake-tt-code0` (scripts/record_run.tcl), corner tt, with the ramp and comparator cells extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 12.54 us | 25 us |
| ferr_pct | +0.105% | +/-1% |
| f_settled_mhz | 1.2985 MHz | |
