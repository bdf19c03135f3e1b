# crossing_ss_cold_low

Recorded by `make crossing-ss-cold-low` (scripts/record_run.tcl), corner ss_cold_low, with the ramp and comparator cells extracted and the other cells on their schematics.

| Bench | Figure | Value | Limit |
|---|---|---|---|
| trim, 27 C and 1.8 V | best code, frequency | 2, 1.0026 MHz | 2 to 61, 0.995 to 1.005 MHz |
| osc, code 32 | freq_mhz, lock_pct | 0.7884 MHz, +0.83% | 0.70 to 1.45 MHz, +/-1% |
| osc, code 2 | freq_mhz, lock_pct | 1.0274 MHz, +0.90% | +/-1% |
| bias_start | start_us, ok_us | 4.02 us, 4.61 us | 5 us |
| ota_ac | pm_deg | 77.9 deg | 60 deg |
| comp | delay_ns | 98.2 ns | 100 ns |
| ramp | droop_pct | -0.20% | +/-1% |
| trim_dc | step_pct | 0.891% | |
| latch_seq | failures | 0 | 0 |
