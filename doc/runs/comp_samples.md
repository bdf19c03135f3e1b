# comp_samples

Recorded by `make comp-samples` (scripts/record_run.tcl), corner ss, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

Longest delay 245.2 ns, shortest 35.9 ns, 24 of 30 over the 100 ns of comp_function.

| Sample | delay_ns |
|---|---|
| 1 | 123.7 |
| 2 | 125.8 |
| 3 | 230.3 |
| 4 | 130.6 |
| 5 | 161.2 |
| 6 | 62.5 |
| 7 | 220.8 |
| 8 | 107.8 |
| 9 | 67.7 |
| 10 | 130.9 |
| 11 | 35.9 |
| 12 | 208.1 |
| 13 | 167.7 |
| 14 | 153.6 |
| 15 | 185.5 |
| 16 | 152.5 |
| 17 | 121.0 |
| 18 | 173.0 |
| 19 | 83.1 |
| 20 | 184.2 |
| 21 | 103.1 |
| 22 | 90.7 |
| 23 | 128.8 |
| 24 | 180.0 |
| 25 | 245.2 |
| 26 | 215.5 |
| 27 | 104.7 |
| 28 | 223.8 |
| 29 | 85.0 |
| 30 | 149.8 |
