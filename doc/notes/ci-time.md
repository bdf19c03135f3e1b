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

The clean-clone run of revision 969226f took 1608 s of wall time and 188 core-minutes, over the budget again. Its benches and tolerances are those of 4126aa3. What changed is the netlist: the comparators are simulated extracted, and the loop amplifier has the fold cascodes, the feed sources, the PBIAS filter and the break-before-make chopper gates. Every loop transient takes about 40% more analysis time (osc 3200 s against 2274 s over the same 39 runs, step 2041 against 1461 s, drift 1888 against 1285 s, wake 1556 against 1189 s). The cuts below were measured on the netlists of the next revision, which add the drawn amplifier.

## Drawn amplifier: KLU and runs that stop on their figures

The macro's configuration of revision 253bb4b simulates the drawn amplifier's extraction beside the ramp cell and comparators, and each loop transient became slower again. No clean-clone CI has run on these netlists. Instead we measured every bench at every corner on them, once as committed and once with the cuts below, and estimated the whole run from those measurements.

- Each measurement is one `signoff sim signoff/odeum_wake.toml BENCH --corner C --samples 0 -j 1 --out DIR` under `/usr/bin/time -v`. The user and system time of each ngspice run was also recorded on its own, by /usr/bin/time around each ngspice call. The extraction of the three drawn cells adds about 7 s to each such job, while CI extracts once for each configuration.
- The machine ran other simulation work the whole time, at a load of 8 to 12 on 8 cores. The same osc run (tt, code 32, Sparse) took 111 s of CPU in one job and 135 s in another, so each CPU figure below is good to about 20%. Every figure is from the macro's configuration of 253bb4b, with the ramp cell, comparators and amplifier extracted.

### Cuts

- KLU. ngspice 45 is built with KLU but still starts with Sparse 1.3 ("Using SPARSE 1.3 as Direct Linear Solver" in every log). `.options klu` is now in the osc, drift, step, wake, pd and bias_start decks. The jitter deck keeps Sparse, because KLU breaks .noise, and ota_ac is left as it is (3 s a run).
- Stop on the figure. osc, drift, step and wake stop once the rising edges that their figures need are in. From a set time (osc and drift 14 us, step 100 us, wake 31 us) the deck pauses the transient every 0.25 us with `stop when time > T`, counts the rising edges after the window's start in the saved vectors, and resumes until there are enough: five after 11 us for osc and drift, 41 after the down step at 69 us for step (one more than step_post needs), eleven CLK_OUT edges after 25 us for wake. The old stop times stay as bounds, and the slowest corner still needs them. The faster corners and codes end 1 to 6 us earlier. Up to the stop the waveform is that of the uninterrupted run, except that each resume takes slightly different time points, which moves figures by parts in 1e5.
- Step limit in step. The step bench takes a 5 ns limit, as osc and drift do. The rows read cycle frequencies against a step of 3.5% of f, so 2 ns was finer than they need. This was left out in 4126aa3 (the table above); the comparison below holds it at every corner, although ringing at ss reads 0.18% against 0.07%.
- Trim search. The search predicts the next code from the first run with a ratio of 1.0095 a code, measured on an earlier string. The string of 0.89% a code reads 1.00878 at ss (codes 0 and 1) and 1.00886 at ff (codes 55 and 58), and with 1.0095 the search at ff walked five runs (29, 55, 56, 57, 58). With 1.0088 it takes two or three runs at each corner. The search still brackets the target, so it finds the same code.
- Main job. `make osc` gives `--at code=32`, so it runs code 32 alone. Without it, `signoff sim` also ran the lock_codes row at codes 0 and 63.
- Side by side. `.ci/run` starts the four `signoff run`s together and prints their logs in turn. This shortens the wall time by the minutes of the three drawn cells' configurations and leaves the CPU time as it was.

### CPU time by bench

CPU time of each bench's ngspice runs at each corner, in seconds, before the cuts and with them. osc gives codes 32, 0 and 63 in that order, and the spread and bias_ok_samples rows run their 30 samples at tt alone. The step figures before the cuts are whole jobs less 7 s of extraction, because those three jobs ran before ngspice was timed on its own.

| Bench | Corner | Before (s) | After (s) |
|---|---|---|---|
| osc | tt | 111 / 164 / 105 | 69 / 114 / 73 |
| osc | ss | 132 / 170 / 97 | 97 / 107 / 72 |
| osc | ff | 165 / 209 / 160 | 115 / 118 / 74 |
| osc, spread sample | tt | 195 / 190 | 95 / 101 |
| trim (runs of the search) | tt | 579 (3) | 295 (3) |
| trim (runs of the search) | ss | 362 (3) | 196 (2) |
| trim (runs of the search) | ff | 833 (5) | 308 (3) |
| drift (four conditions) | tt | 234 / 199 / 212 / 176 | 140 / 145 / 138 / 151 |
| drift (four conditions) | ss | 186 / 173 / 163 / 192 | 112 / 150 / 126 / 128 |
| drift (four conditions) | ff | 294 / 299 / 301 / 225 | 223 / 173 / 153 / 194 |
| step | tt | 1012 | 519 |
| step | ss | 813 | 477 |
| step | ff | 1151 | 671 |
| wake | tt | 763 | 683 |
| wake | ss | 709 | 587 |
| wake | ff | 882 | 642 |
| pd | ff | 444 | 293 |
| bias_start | tt | 49 | 45 |
| bias_start | ss | 44 | 36 |
| bias_start | ff | 40 | 42 |
| bias_start, sample | tt | 62 / 64 | 32 / 40 |
| jitter (unchanged) | tt | 52 | 52 |
| ota_ac (unchanged) | tt | 3 | 3 |
| jitter (unchanged) | ss | 138 | 138 |
| ota_ac (unchanged) | ss | 3 | 3 |
| jitter (unchanged) | ff | 68 | 68 |
| ota_ac (unchanged) | ff | 2 | 2 |

With the cuts each loop transient takes 10 to 50% less CPU time, most of it from KLU. On the same deck (osc at tt, code 32, run directly) KLU alone took 81 s against 135 s with Sparse, and on step at tt 682 s against 1016 s, where the 5 ns limit then took it to 599 s. bias_start gains little, since its circuit is small. The runs that stop on their edges save 1 to 6 us of simulated time at tt and ff, and nothing at ss, which sets the bounds. The step runs above were made before the step bench stopped on its edges, so its saving at tt and ff (about 11 and 21 us of 124) is not in them.

### Comparison

Every row of the macro's configuration that these benches feed, before the cuts and with them, at every corner and condition that the row runs (same netlists, one `signoff sim` each). The margin is the distance from the figure before the cuts to the nearer limit. The lock rows and freq_trimmed at ss are missed on these netlists (the drawn amplifier, `signoff/pending`), and their margin is taken the same way, as a distance.

| Row | Where | Before | After | Move | Tenth of the margin |
|---|---|---|---|---|---|
| function_tt | tt | 0.950853 | 0.950846 | -6.78e-06 | 0.00509 |
| function | tt | 0.950853 | 0.950846 | -6.78e-06 | 0.0251 |
| function | ss | 0.768532 | 0.768526 | -5.91e-06 | 0.00685 |
| function | ff | 1.21198 | 1.21198 | -3.67e-06 | 0.0238 |
| lock | tt | 1.29798 | 1.29856 | +0.000575 | 0.0298 |
| lock | ss | 1.49139 | 1.49226 | +0.000876 | 0.0491 |
| lock | ff | 1.22997 | 1.22972 | -0.000253 | 0.023 |
| lock_codes | tt, code 0 | 1.63229 | 1.63347 | +0.00117 | 0.0632 |
| lock_codes | tt, code 63 | 1.12887 | 1.12811 | -0.000754 | 0.0129 |
| lock_codes | ss, code 0 | 1.79233 | 1.79643 | +0.00409 | 0.0792 |
| lock_codes | ss, code 63 | 1.33002 | 1.31947 | -0.0106 | 0.033 |
| lock_codes | ff, code 0 | 1.65278 | 1.65267 | -0.000112 | 0.0653 |
| lock_codes | ff, code 63 | 1.00128 | 1.0017 | +0.000422 | 0.000128 (over) |
| freq_trimmed | tt, 27 C, 1.8 V | 1.00239 | 1.00241 | +1.51e-05 | 0.000261 |
| freq_trimmed | ss, 27 C, 1.8 V | 0.992977 | 0.992982 | +4.93e-06 | 0.000202 |
| freq_trimmed | ff, 27 C, 1.8 V | 1.00257 | 1.00257 | -7.54e-06 | 0.000243 |
| drift | tt, -40 C, 1.62 V | 2.53638 | 2.53532 | -0.00106 | 0.146 |
| drift | tt, -40 C, 1.98 V | 2.67078 | 2.67099 | +0.000206 | 0.133 |
| drift | tt, 85 C, 1.62 V | -3.04903 | -3.04792 | +0.00111 | 0.0951 |
| drift | tt, 85 C, 1.98 V | -2.99813 | -2.99744 | +0.000692 | 0.1 |
| drift | ss, -40 C, 1.62 V | 2.49758 | 2.49754 | -3.17e-05 | 0.15 |
| drift | ss, -40 C, 1.98 V | 2.59627 | 2.59784 | +0.00157 | 0.14 |
| drift | ss, 85 C, 1.62 V | -3.02026 | -3.02046 | -0.000206 | 0.098 |
| drift | ss, 85 C, 1.98 V | -2.97811 | -2.97739 | +0.000727 | 0.102 |
| drift | ff, -40 C, 1.62 V | 2.56018 | 2.56178 | +0.0016 | 0.144 |
| drift | ff, -40 C, 1.98 V | 2.74661 | 2.74741 | +0.0008 | 0.125 |
| drift | ff, 85 C, 1.62 V | -3.10787 | -3.10787 | +0 | 0.0892 |
| drift | ff, 85 C, 1.98 V | -3.02706 | -3.02706 | +0 | 0.0973 |
| run_current | tt | 5.36197 | 5.36228 | +0.000313 | 0.0638 |
| wake_time | tt | 15.4345 | 15.434 | -0.00043 | 0.957 |
| wake_time | ss | 20.0285 | 20.0286 | +6e-05 | 0.497 |
| wake_time | ff | 11.9695 | 11.9695 | +1e-05 | 1.3 |
| wake_freq | tt | 0.0650877 | 0.061944 | -0.00314 | 0.0935 |
| wake_freq | ss | 0.0526134 | 0.0546129 | +0.002 | 0.0947 |
| wake_freq | ff | 0.0794556 | 0.0796972 | +0.000242 | 0.0921 |
| pd_current | ff | 6.4334 | 6.4343 | +0.000901 | 4.36 |
| step_overshoot | tt | 0.044 | 0.052 | +0.008 | 0.996 |
| step_overshoot | ss | 0.077 | 0.126 | +0.049 | 0.992 |
| step_overshoot | ff | 0.018 | 0.027 | +0.009 | 0.998 |
| step_ringing | tt | 0.081 | 0.084 | +0.003 | 0.192 |
| step_ringing | ss | 0.073 | 0.178 | +0.105 | 0.193 |
| step_ringing | ff | 0.023 | 0.048 | +0.025 | 0.198 |
| bias_startup | tt | 2.58878 | 2.58529 | -0.00349 | 0.241 |
| bias_startup | ss | 4.01933 | 4.02639 | +0.00706 | 0.0981 |
| bias_startup | ff | 1.55741 | 1.57473 | +0.0173 | 0.344 |
| bias_ok_samples, nominal run | tt | 3.35791 | 3.36075 | +0.00284 | 0.164 |
| bias_ok_samples, nominal run | ss | 4.60594 | 4.60593 | -1e-05 | 0.0394 |
| bias_ok_samples, nominal run | ff | 2.75459 | 2.75639 | +0.0018 | 0.225 |

- Every figure moves by less than a tenth of its margin except lock_codes at ff, code 63. That figure lies 0.0013% outside its limit, so a tenth of its margin is 0.00013%, and it moves by +0.0004%. This is below what any change of solver or time points can hold: KLU alone moves the lock at tt, code 32, by +0.001%. The row is missed before and after.
- The largest share elsewhere is step_ringing at ss, 0.105% against 0.193%, which comes from the 5 ns step limit.
- The spread row was not run on its 30 samples in either state. On the two fixed-seed samples that `signoff sim ... osc --corner tt --samples 2` runs, f moved by -0.0005% and -0.0009%, and the nominal run at tt, code 32, by -0.0007%. A shift d in each sample moves sigma/mean by at most the spread of d, so the spread row should move by well under 0.001%. The largest move of f in the nine nominal osc runs is +0.011% at ss, code 63, which no row reads.
- bias_ok_samples was checked the same way on two samples: ok_us 3.641 against 3.636 us, ok_us 3.530 against 3.532 us.
- jitter and ota_ac are unchanged.

### Estimate of the whole run

The estimate adds up, bench by bench, the CPU time of each run above times the number of such runs that CI makes. The 30 spread samples are priced at the mean of the two samples run here, and the 30 bias_start samples the same way. The three drawn cells' configurations are whole `signoff run -j 1` runs of this revision, and the build, tests and the macro's extraction are about 40 s.

| Part | Runs in CI | Before (s) | After (s) |
|---|---|---|---|
| osc, codes 32, 0 and 63 | 9 | 1312 | 840 |
| osc, spread samples | 30 | 5783 | 2939 |
| trim | 3 searches | 1774 | 799 |
| drift | 12 | 2653 | 1833 |
| step | 3 | 2976 | 1668 |
| wake | 3 | 2354 | 1911 |
| pd | 1 | 444 | 293 |
| bias_start | 3 | 133 | 124 |
| bias_start, samples | 30 | 1889 | 1085 |
| jitter | 3 | 258 | 258 |
| ota_ac | 3 | 8 | 8 |
| make osc | 3, then 1 | 380 | 69 |
| odeum_comp, odeum_ramp and odeum_ota configurations | whole runs | 101 | 101 |
| build, tests, the macro's extraction |  | 40 | 40 |
| all | | 20106 | 11967 |

The cuts take the estimate from about 335 to about 199 core-minutes. Both figures were made on a machine under a load of 8 to 12 on 8 cores, where each run costs more CPU time than on an idle one. CI also runs eight simulations at a time, so its own figure may lie near these. The estimate is still over the 150 core-minutes aimed at, and only a clean-clone run will measure the real figure. The largest items left are the 30 spread samples, drift, wake, step and the 30 bias_start samples.

### Tried and left out

| Change | Result |
|---|---|
| An edge counter for `stop when`, a B-source that integrates the positive slope of CLK_RAW into a capacitor | 1.6 to 1.8 V for each 1.8 V edge, so the count was not exact. The decks count edges in the saved vectors instead |

Not tried:
- KLU in the jitter deck, because KLU breaks .noise.
- reltol above 3e-4, or a step limit above 5 ns in osc and drift, which the table of 4126aa3 above already rules out.
- A trim search that starts from each corner's last best code. The codes move with every change of the core, and the measured ratio already brings each search to two or three runs.
- A cheaper drift reference, with a coarser step or tolerance than its condition. The drift figure relies on both transients making the same numerical error.
- The spread and bias_start samples, the largest items left, keep their benches as they are. bias_start runs 150 us for its trip sweep and collapse test, which no row reads but which its figures print.

### The first clean-clone run with these cuts

The clean-clone `.ci/run` of revision 4990792 passed in 3538 s of wall time and 16743 s of CPU time (279 core-minutes). It shared the 8 cores with the trim search on 20 samples and the osc bench on 30 samples, run as `make trim-samples` and `make spread-samples`, so 9 to 12 ngspice processes ran at once for most of it. That run does not measure the cuts on an unshared machine.

- Plot of `make osc`. The osc deck wrote its waveform through `linearize`, which padded the vectors with zeros out to osc_stop once the run stopped early on its edges, so the plot showed a stopped clock. The deck now writes the points as simulated. The figures are taken before the waveform is written and did not move (0.9796 MHz and +0.77% at tt, code 32, as in the CI of 4990792).

The clean-clone `.ci/run` of revision a9d8219, the same netlists and benches with the records and the plot fixed, ran on an otherwise idle machine. It took 1899 s of wall time and 14061 s of CPU time (234 core-minutes), against 30 minutes and 150 core-minutes, and every figure equals that of 4990792. The estimate of 199 core-minutes above was low. The ngspice runs' elapsed analysis time sums to 13907 s (osc 4207 s, drift 2567 s, step 2183 s, wake 1928 s, bias_start 1249 s, trim 1005 s). step and wake, the longest single runs, were still running 26 minutes into the run, so they set its wall time.

Later clean-clone runs with the same netlists and benches, and the same figures, took 1519 s and 186 core-minutes (f6749b6), 1454 s and 181.5 core-minutes (84009cf), and 2456 s and 314.5 core-minutes (90f5826). Nothing else ran on the machine during the last run, yet each bench's elapsed analysis time was 11 to 89% longer than in the run of a9d8219 (osc 5938 s against 4207 s, drift 3259 against 2567 s, step 3142 against 2183 s, wake 2151 against 1928 s, bias_start 2047 against 1249 s, jitter 424 against 224 s), so the virtual machine's own speed moves the CPU time by up to 1.7 times. The budget is missed in all of them.
