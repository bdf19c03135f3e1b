# wake_ff_code0

Recorded by `make wake-ff-code0` (scripts/record_run.tcl), corner ff, with the ramp and comparator cells extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 9.75 us | 25 us |
| ferr_pct | +0.137% | +/-1% |
| f_settled_mhz | 1.6616 MHz | |
