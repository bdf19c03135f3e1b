# wake_tt_code63

Recorded by `make wake-tt-code63` (scripts/record_run.tcl), corner tt, with the ramp and comparator cells extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 18.50 us | 25 us |
| ferr_pct | +0.030% | +/-1% |
| f_settled_mhz | 0.7431 MHz | |
