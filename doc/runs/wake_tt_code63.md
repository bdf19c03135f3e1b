# wake_tt_code63

Recorded by `make wake-tt-code63` (scripts/record_run.tcl), corner tt, with the ramp cell extracted and the other cells on their schematics.

| Figure | Value | Limit |
|---|---|---|
| ready_us | 18.07 us | 25 us |
| ferr_pct | +0.023% | +/-1% |
| f_settled_mhz | 0.7254 MHz | |
