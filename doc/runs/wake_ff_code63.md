# wake_ff_code63

Recorded by `make wake-ff-code63` (scripts/record_run.tcl), corner ff, with the ramp and comparator cells extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 14.41 us | 25 us |
| ferr_pct | +0.031% | +/-1% |
| f_settled_mhz | 0.9503 MHz | |
