# trim_samples_ff

Recorded by `make trim-samples-ff` (scripts/record_run.tcl), corner ff, with the ramp cell extracted and the other cells on their schematics.

10 of 10 samples reach 0.995 to 1.005 MHz.

| Sample | best code | freq_best_mhz | within 0.995 to 1.005 MHz |
|---|---|---|---|
| 1 | 59 | 0.9983 | yes |
| 2 | 57 | 0.9988 | yes |
| 3 | 58 | 1.0038 | yes |
| 4 | 59 | 0.9986 | yes |
| 5 | 58 | 1.0007 | yes |
| 6 | 59 | 0.9953 | yes |
| 7 | 58 | 1.0028 | yes |
| 8 | 58 | 0.9966 | yes |
| 9 | 58 | 1.0032 | yes |
| 10 | 58 | 0.9992 | yes |
