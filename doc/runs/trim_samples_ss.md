# trim_samples_ss

Recorded by `make trim-samples-ss` (scripts/record_run.tcl), corner ss, with the ramp cell extracted and the other cells on their schematics.

10 of 10 samples reach 0.995 to 1.005 MHz.

| Sample | best code | freq_best_mhz | within 0.995 to 1.005 MHz |
|---|---|---|---|
| 1 | 6 | 0.9983 | yes |
| 2 | 3 | 0.9965 | yes |
| 3 | 4 | 1.0021 | yes |
| 4 | 5 | 1.0007 | yes |
| 5 | 4 | 0.9980 | yes |
| 6 | 5 | 0.9954 | yes |
| 7 | 4 | 1.0021 | yes |
| 8 | 3 | 1.0011 | yes |
| 9 | 4 | 1.0005 | yes |
| 10 | 4 | 1.0027 | yes |
