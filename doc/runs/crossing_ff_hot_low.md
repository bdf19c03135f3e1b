# crossing_ff_hot_low

Recorded by `make crossing-ff-hot-low` (scripts/record_run.tcl), corner ff_hot_low, with the ramp and comparator cells extracted and the other cells on their schematics.

| Bench | Figure | Value | Limit |
|---|---|---|---|
| trim, 27 C and 1.8 V | best code, frequency | 61, 0.9975 MHz | 2 to 61, 0.995 to 1.005 MHz |
| osc, code 32 | freq_mhz, lock_pct | 1.2504 MHz, +0.39% | 0.70 to 1.45 MHz, +/-1% |
| osc, code 61 | freq_mhz, lock_pct | 0.9672 MHz, +0.37% | +/-1% |
| bias_start | start_us, ok_us | 1.82 us, 3.25 us | 5 us |
| ota_ac | pm_deg | 80.0 deg | 60 deg |
| comp | delay_ns | 51.8 ns | 100 ns |
| ramp | droop_pct | -0.30% | +/-1% |
| trim_dc | step_pct | 0.890% | |
| latch_seq | failures | 0 | 0 |
