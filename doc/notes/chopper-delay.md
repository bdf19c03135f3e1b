# A chopper at the ramp phase puts the amplifier delay into the period

The plan chopped the loop amplifier's input pair and NMOS mirrors at the ramp phase PH, so that their offset and imbalance would change sign with the ramp and cancel.

At each ramp swap the amplifier's input and the chopper both change sign. The signal inside the chopper is then continuous across the swap, so the output current reverses at once. At mid-ramp, where the ramp crosses V_R, the signal inside the chopper does reverse, and the output follows late by the delay t of the pair and the NMOS mirrors. Without a chopper both reversals are late by about t, and the zero-charge condition of the loop is kept, because a filter of unit DC gain keeps the average of the output current. With the chopper the loop settles at T_H = 2 R_T C / k + 2t.

## Run

We measured t on the unchopped amplifier in its real operating mode (ota_delay block bench, schematic, bench bias): INN driven by a 0 to 0.4 V sawtooth of 500 ns, INP at 0.20 V, OUT held at 0.4 V.

| Corner | t at mid-ramp | t at the swap | 2 t / T_H |
|---|---|---|---|
| tt | 68.4 ns | 38.2 ns | 27% |
| ss | 60.7 ns | 31.6 ns | 24% |
| ff | 73.4 ns | 44.2 ns | 29% |

A chopper at PH would have moved f by about a quarter, against the 1% of the lock rows. The same bench without a chopper gives a balance error of 0.48%, 1.07% and 0.25% of f at tt, ss and ff (ota_bal block bench), although the two delays differ, which confirms that the delay cancels when nothing switches at the swap.

## Fix

No part with a delay sits inside a chopper switched at the ramp swap. The input pair alone is chopped at PH (its gates and its drains), and the two units of every 1:1 mirror swap under their cascodes at PH, where both units see the same voltage. The mirror nodes then see the waveforms of an unchopped amplifier, so their delay still cancels, while the pair offset and the mirror imbalance change sign with the ramp. The charge that the pair drains carry across each swap is cancelled by a 4 fF capacitor from each drain to the opposite gate. The attempts and their figures are in the note "Loop amplifier matching".
