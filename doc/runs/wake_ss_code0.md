# wake_ss_code0

Recorded by `make wake-ss-code0` (scripts/record_run.tcl), corner ss, with the ramp cell extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 15.74 us | 25 us |
| ferr_pct | +0.125% | +/-1% |
| f_settled_mhz | 1.0604 MHz | |
