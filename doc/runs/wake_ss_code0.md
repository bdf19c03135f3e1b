# wake_ss_code0

Recorded by `make wake-ss-code0` (scripts/record_run.tcl), corner ss, with the ramp and comparator cells extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 16.48 us | 25 us |
| ferr_pct | +0.078% | +/-1% |
| f_settled_mhz | 1.0457 MHz | |
