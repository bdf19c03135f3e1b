# BIAS_OK at 12% of the bias current during a supply ramp

- Cause: the first detector degenerated its NMOS side. The start-up leg pulls PBIAS well ahead of NBIAS, so the PMOS copy won early and BIAS_OK rose at 12% of the final current.
- Fix: the PMOS side is degenerated instead, so its output stays high until NBIAS catches up, and the result is NORed with the start-up signal. The DC threshold is now 0.74, 0.74 and 0.71 of the final current at tt, ss and ff (a DC sweep of the detector on the schematic, not kept as a bench).
- Still open: after an EN step the start-up overshoots, and BIAS_OK rises while the current is 1.7 to 3.9 times its final value (bias_start, schematic). The tail to within 10% takes 6.5 to 10.4 us, set by the 2.2 pF on PBIAS against the 100 nA diode.

## Mismatch sample with BIAS_OK falling again

In the first sign-off run, one of the 30 mismatch samples of the osc bench stopped oscillating at 4.6 us. Its detector node crept up after BIAS_OK had risen, because the mismatch had put its trip point close to the settled current, and BIAS_OK fell back and held the loop in preset.

- Fix: a second NMOS sink, switched in by BIAS_OK, gives the detector hysteresis. The same sample then keeps BIAS_OK high and oscillates (osc, tt, sample 13, schematic), and the spread row has all 30 samples.
