# CI time

The first circuit's CI took 41.5 minutes on 8 cores and up to 330 core-minutes, against 30 minutes and 150 core-minutes. Nearly all of it is transient simulation of the whole core, which costs about 5 CPU seconds for each microsecond simulated on this machine (osc at tt: 208 s of CPU for 40 us). The spread row alone runs the osc bench on 30 samples.

## Start near lock

The osc, drift and step benches no longer start from power-down. EN is high from the start, so the operating point already holds the bias settled and BIAS_OK high. The bench first runs that operating point, reads V_R there, and restarts the transient with V_TH at 1.85 V_R (its lock value at tt) and both ramps at ground. The loop still needs a few time constants, because the first ramp after the start moves V_TH by about 0.04 V, so the figure is taken over four periods from 14 us (osc and drift, 22 us in all, against 40 us). The step bench steps at 14 us and 69 us and ends at 124 us (140 us before). The wake bench keeps its real enable sequence, and takes its settled frequency from 25 us, which ends it at 40 us (45 us before).

The frequency and lock figures of the osc bench moved by far less than a tenth of their margins (schematic, code 32, one run each with `signoff sim ... osc --samples 0`):

| Corner | freq_mhz, 40 us from power-down | freq_mhz, near lock | lock_pct, 40 us | lock_pct, near lock |
|---|---|---|---|---|
| tt | 0.97303 | 0.97302 | +0.7647 | +0.7656 |
| ss | 0.78231 | 0.78227 | +0.8624 | +0.8675 |
| ff | 1.2507 | 1.2507 | +0.8149 | +0.8148 |

The largest move is +0.005% of lock at ss, against a tenth of its margin of 0.014%, and -0.005% of frequency, against a tenth of freq_trimmed's margin of 0.04%. With the window at 10 us the ss lock moved by +0.029%, more than a tenth of its margin, so 14 us was kept.

- Cause of the old cost: every transient began with the bias start-up, the follower preset of V_TH and about eight loop time constants of settling before the ten periods that were measured.
- Fix: the near-lock start above, no tolerance change (reltol 1e-4 and chgtol 1e-16 as before).
