# wake_ss_code63

Recorded by `make wake-ss-code63` (scripts/record_run.tcl), corner ss, with the ramp and comparator cells extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 23.83 us | 25 us |
| ferr_pct | +0.018% | +/-1% |
| f_settled_mhz | 0.5997 MHz | |
