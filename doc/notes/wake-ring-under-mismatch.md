# The latch rings at wake-up in some mismatch samples

The wake bench on the 30 fixed-seed mismatch samples at tt (`make wake-samples`, record "wake_samples") fails in 8 samples. In 7 of them (3, 4, 11, 13, 26, 27 and 28) READY rises 2.9 to 4.6 us after EN, before the loop could have run 13 periods, and the first CLK_OUT cycle after READY is several hundred times too fast. Sample 29 reads ferr_pct +1.22% against 1%. The other 22 samples read 11.8 to 15.4 us and within +0.46%.

A copy of sample 3's deck with more nodes saved shows the mechanism (schematic, ramp cell extracted):

| Time after EN | What happens |
|---|---|
| 3.23 us | BIAS_OK rises. V_R, V_TH, VA and VB all sit within 10 mV of ground. SET and RESET are both high. |
| 3.23 to 3.3 us | The latch toggles every 2.3 ns, so CLK_RAW runs at about 430 MHz. The sequencer counts 13 of these edges and raises READY at 3.26 us. |
| 3.3 to 3.5 us | V_TH rises to about 80 mV as the amplifier starts to integrate. Both comparators release and the ring stops. |
| from 4.5 us | V_R rises, and the loop starts its first real ramps. |

- Cause: when BIAS_OK releases the latch, the string current has not reached V_R yet, so the amplifier's follower preset has held V_TH at V_R, that is near ground, as are both ramps. Each comparator then decides on its own offset. Where both read their ramp above V_TH, S and R are high together and the latch oscillates through its own gates. With two comparators this happens in about a quarter of the samples. The wake rows at the three corners pass because the nominal offsets fall the other way.
- Fix: each latch input now acts only while the other is low (Q = !(S PH !R + QB) and QB = !(R PHB !S + Q + RUN_B)), so S and R high together hold the latch and it cannot ring. At wake-up the first swap then waits until one comparator has released its input.

With the fix the same make target reads every one of the 30 samples ready within 12.06 to 16.09 us and their first cycle within +0.47% of the settled frequency (record "wake_samples", with the loop amplifier of attempt 11 on its schematic). The samples are drawn on the changed netlist, so a sample number need not name the same draw as before.
