# crossing_ss_rc_low

Recorded by `make crossing-ss-rc-low` (scripts/record_run.tcl), corner ss_rc_low, with the ramp and comparator cells extracted and the other cells on their schematics.

| Bench | Figure | Value | Limit |
|---|---|---|---|
| trim, 27 C and 1.8 V | best code, frequency | 62, 0.9972 MHz | 2 to 61, 0.995 to 1.005 MHz |
| osc, code 32 | freq_mhz, lock_pct | 1.3001 MHz, +0.48% | 0.70 to 1.45 MHz, +/-1% |
| osc, code 62 | freq_mhz, lock_pct | 0.9972 MHz, +0.47% | +/-1% |
| bias_start | start_us, ok_us | 2.32 us, 3.22 us | 5 us |
| ota_ac | pm_deg | 79.0 deg | 60 deg |
| comp | delay_ns | 61.0 ns | 100 ns |
| ramp | droop_pct | -0.08% | +/-1% |
| trim_dc | step_pct | 0.891% | |
| latch_seq | failures | 0 | 0 |
