# wake_ss_code63

Recorded by `make wake-ss-code63` (scripts/record_run.tcl), corner ss, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 24.60 us | 25 us |
| ferr_pct | +0.000% | +/-1% |
| f_settled_mhz | 0.6008 MHz | |
