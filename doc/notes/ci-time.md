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

## Preset switch, tolerance and shorter windows

The clean-clone CI of the revision above still took 282 core-minutes. Each osc, drift, step and trim run spent about 31 s of CPU on its operating point, because the running core has no DC solution: gmin and source stepping fail, and ngspice finds the point only by its transient fallback (osc at tt: 33.5 s to load the deck and solve the point, 2.5 s to load it alone). The loop benches also ran at reltol 1e-4 with a 2 ns step limit.

- The operating point and the restart are gone. A bench switch holds V_TH at 1.82 V_R for the first 2 us and then opens (benches/include/near_lock.spice). 1.82 lies between the lock values of V_TH / V_R at ss (1.81) and ff (1.83), so the loop starts closer to lock than with 1.85, and the window now starts at 11 us.
- Each run ends once its window is in: osc at 18 us up to code 32 and at 20.5 us above it, drift at 18.5 us for each of its two transients.
- reltol is 3e-4 in the macro's configuration and in the runs configuration. chgtol stays at 1e-16.
- osc and drift (and trim, which runs the osc deck) take a 5 ns step limit. The step and wake benches keep 2 ns (below).
- pd powers the core down at 16 us, 4 us after READY at ff, and averages its current from 26 to 36 us (30, 40 and 50 us before).

### Comparison

Every figure of the macro's configuration was compared between the clean-clone run of 77f05d8 and a `signoff run signoff/odeum_wake.toml` with the preset at 1.85 V_R, the window from 14 us, reltol 3e-4 and the 5 ns limit (schematic, ramp cell extracted). The largest moves, as a share of each row's margin at the old value:

| Row | Where | Old | New | Share of the margin |
|---|---|---|---|---|
| step_ringing | ss | 0.013% | 0.176% | 0.082 |
| freq_trimmed | ss | 0.99749 MHz | 0.99755 MHz | 0.024 |
| freq_trimmed | ff | 1.00073 MHz | 1.00080 MHz | 0.016 |
| step_overshoot | ss | 0.010% | 0.129% | 0.012 |
| lock | ss | +0.364% | +0.357% | 0.011 |
| lock | tt | +0.339% | +0.333% | 0.010 |

Spread (0.6477% against 0.6478%), drift (at most 0.005% of f), bias start-up, BIAS_OK on the 30 samples, current, power-down current and phase margin moved by less than a hundredth of their margins. The wake rows had no value at ff in that run (below), and were run again with the 2 ns limit: ready_us 11.08 us and ferr_pct +0.055% at ff, against 11.08 us and +0.056% before.

The preset at 1.82 V_R with the window from 11 us was then compared with the preset at 1.85 V_R and the window from 14 us, osc at tt, ss and ff and at codes 0, 32 and 63 (`signoff sim` of a copy of the deck that prints both windows). The largest moves are -0.009% of f at ss and ff, code 0, +0.013% of f at ss, code 63, and +0.009% of lock at ff, code 0, against a tenth of the lock_codes margin of 0.016%. drift at ss moved by at most 0.008% (2.523, 2.626, -3.024 and -3.010% against 2.521, 2.623, -3.031 and -3.016%).

### Result

The clean-clone `.ci/run` of revision 74ef9b9 took 1050 s of wall time on 8 cores and 7752 s of CPU time (129 core-minutes), against 282 core-minutes before. The run of 4126aa3, with the same netlists and benches, took 1115 s and 137 core-minutes, so the CPU time varies by about 6% from run to run. Its figures against those of the clean-clone run of 77f05d8 moved by at most 0.07 of a row's margin (step_ringing at ss, 0.013% to 0.149%); freq_trimmed moved by at most 0.020 of its margin (ss) and the lock rows by at most 0.011.

### Tried and left out

| Change | Result |
|---|---|
| reltol 1e-3 | osc at tt moves by -0.048% of f, above a tenth of the freq_trimmed margin at ss (0.025%) |
| 10 ns step limit in osc | +0.014% of f at tt and +0.017% at ss against 2 ns, for 10% less time than 5 ns |
| 5 ns step limit in step | ringing at tt 0.117% against 0.015%, noise of the integration in a cycle-to-cycle figure |
| 5 ns step limit in wake | READY dropped for 4.5 us at ff, code 32 and code 0 (note "The wake bench needs its 2 ns step") |
| 50 ns step limit in bias_start | start_us moves by -0.058 us at ss for under 10% of time |

## Extracted comparators and the fold amplifier

The clean-clone run of revision 969226f took 1608 s of wall time and 188 core-minutes, over the budget again. Its benches and tolerances are those of 4126aa3. What changed is the netlist: the comparators are simulated extracted, and the loop amplifier has the fold cascodes, the feed sources, the PBIAS filter and the break-before-make chopper gates. Every loop transient takes about 40% more analysis time (osc 3200 s against 2274 s over the same 39 runs, step 2041 against 1461 s, drift 1888 against 1285 s, wake 1556 against 1189 s). No cut has been tried yet, and the item stands in `signoff/pending` (ci_budget).
