# trim_samples_ss

Recorded by `make trim-samples-ss` (scripts/record_run.tcl), corner ss at 27 C and 1.8 V, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

10 of 10 samples reach 0.995 to 1.005 MHz.

| Sample | best code | freq_best_mhz | within 0.995 to 1.005 MHz |
|---|---|---|---|
| 1 | 5 | 0.9955 | yes |
| 2 | 2 | 0.9994 | yes |
| 3 | 3 | 0.9969 | yes |
| 4 | 4 | 0.9966 | yes |
| 5 | 3 | 0.9972 | yes |
| 6 | 3 | 1.0014 | yes |
| 7 | 3 | 0.9991 | yes |
| 8 | 3 | 0.9960 | yes |
| 9 | 4 | 0.9973 | yes |
| 10 | 2 | 1.0028 | yes |
