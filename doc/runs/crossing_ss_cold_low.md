# crossing_ss_cold_low

Recorded by `make crossing-ss-cold-low` (scripts/record_run.tcl), corner ss_cold_low, with the ramp cell extracted and the other cells on their schematics.

| Bench | Figure | Value | Limit |
|---|---|---|---|
| trim, 27 C and 1.8 V | best code, frequency | 4, 0.9975 MHz | 2 to 61, 0.995 to 1.005 MHz |
| osc, code 32 | freq_mhz, lock_pct | 0.7851 MHz, +0.36% | 0.70 to 1.45 MHz, +/-1% |
| osc, code 4 | freq_mhz, lock_pct | 1.0214 MHz, +0.77% | +/-1% |
| bias_start | start_us, ok_us | 4.02 us, 4.61 us | 5 us |
| ota_ac | pm_deg | 76.2 deg | 60 deg |
| comp | delay_ns | 55.5 ns | 100 ns |
| ramp | droop_pct | +0.52% | +/-1% |
| trim_dc | step_pct | 0.961% | |
| latch_seq | failures | 0 | 0 |
