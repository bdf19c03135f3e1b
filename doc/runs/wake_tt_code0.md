# wake_tt_code0

Recorded by `make wake-tt-code0` (scripts/record_run.tcl), corner tt, with the ramp cell extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 11.65 us | 25 us |
| ferr_pct | +0.161% | +/-1% |
| f_settled_mhz | 1.3151 MHz | |
