# crossing_ff_rc_high

Recorded by `make crossing-ff-rc-high` (scripts/record_run.tcl), corner ff_rc_high, with the ramp and comparator cells extracted and the other cells on their schematics.

| Bench | Figure | Value | Limit |
|---|---|---|---|
| trim, 27 C and 1.8 V | best code, frequency | 1, 1.0035 MHz | 2 to 61, 0.995 to 1.005 MHz |
| osc, code 32 | freq_mhz, lock_pct | 0.7621 MHz, +0.72% | 0.70 to 1.45 MHz, +/-1% |
| osc, code 1 | freq_mhz, lock_pct | 1.0035 MHz, +0.79% | +/-1% |
| bias_start | start_us, ok_us | 2.79 us, 3.56 us | 5 us |
| ota_ac | pm_deg | 81.2 deg | 60 deg |
| comp | delay_ns | 76.9 ns | 100 ns |
| ramp | droop_pct | -0.13% | +/-1% |
| trim_dc | step_pct | 0.890% | |
| latch_seq | failures | 0 | 0 |
