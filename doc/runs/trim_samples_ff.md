# trim_samples_ff

Recorded by `make trim-samples-ff` (scripts/record_run.tcl), corner ff at 27 C and 1.8 V, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

10 of 10 samples reach 0.995 to 1.005 MHz.

| Sample | best code | freq_best_mhz | within 0.995 to 1.005 MHz |
|---|---|---|---|
| 1 | 61 | 1.0036 | yes |
| 2 | 59 | 1.0021 | yes |
| 3 | 60 | 1.0006 | yes |
| 4 | 61 | 0.9978 | yes |
| 5 | 60 | 1.0011 | yes |
| 6 | 60 | 1.0023 | yes |
| 7 | 61 | 0.9962 | yes |
| 8 | 60 | 0.9957 | yes |
| 9 | 61 | 0.9969 | yes |
| 10 | 60 | 0.9973 | yes |
