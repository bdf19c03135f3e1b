# Bias overshoot and an early BIAS_OK

After an EN step the first bias cut overshot: BIAS_OK rose while the unit current was 1.7 to 3.9 times its final value, and the current took 6.5 to 10.4 us to settle within 10%. The oscillator starts at BIAS_OK, so it started with the wrong currents.

- Cause: the 2.2 pF on PBIAS was settled by a diode leg of one unit (100 nA), and NBIAS, loaded by the multiplier's bank gates, lagged PBIAS, so the start-up leg kept pulling too long.
- Fix: the diode leg carries four units with a bank of 32 and a quarter of R_B, so PBIAS settles four times faster. A wider device ends start-up once NBIAS rises, more start-up current is pushed into NBIAS, and BIAS_OK is delayed by a unit-current ramp on a MIM capacitor until the current has settled.
- Result (bias_start, schematic): start_us 2.52, 3.90 and 1.51 us at tt, ss and ff, measured to the last excursion outside 10%; BIAS_OK at 3.48, 4.47 and 3.00 us with the current 3.5%, 5.6% and 1.4% above final. The cell takes 0.83 uA at tt.
- The same change added a weak, always-on pull-up on the start-up node, so a bias that collapses with EN high restarts (3.9 us at tt in the forced-collapse case of the bench).

With a 4x diode leg alone the current overshot to 370 nA at tt. A pull-up device's body label once landed on the EN gate pin in the schematic and tied EN to VDD; the generator now refuses labels of two nets on one point.
