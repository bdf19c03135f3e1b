# wake_ff_code0

Recorded by `make wake-ff-code0` (scripts/record_run.tcl), corner ff, with the ramp cell extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 8.94 us | 25 us |
| ferr_pct | +0.192% | +/-1% |
| f_settled_mhz | 1.6801 MHz | |
