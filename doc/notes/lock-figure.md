# What the lock figure measures

The averaging loop holds the mean of the active ramp at V_R. For a ramp that starts at zero and rises at k I / C, that gives T_H = 2 R_T C / k and f = k / (4 R_T C). The osc bench prints lock_pct = 100 (mean of VACT - mean of V_R) / mean of V_R over four periods from 14 us. If the loop amplifier leaves VACT a fraction L above V_R, the half period grows by the same fraction, so the error of f against the block runs, e_f = f / f0 - 1 with f0 = k / (4 R_T C), should read -L.

We checked that relation at tt, ss and ff and at codes 0, 32 and 63. The lock figure follows the change of f from code to code within 0.15% of f. It does not give f against k / (4 R_T C), because three terms act on f outside it and a fourth separates the block runs from the loop.

## Prediction from the block runs

f0 combines k and C from ramp_k with R_T from trim_dc at the same corner.

- k is k_ratio, the ramp current over the string current at mid ramp in both phases.
- C is cramp_pf, the charge current over the slope of VA between 0.05 and 0.25 V.
- R_T is the tap resistance of trim_dc at 0.5 uA. Codes 0 and 63 are r0_ratio and r63_ratio times r29. Code 32 is r28 (1 + step_pct / 100)^4, with r28 = r29 / (1 + step_down_pct / 100), since the bench prints step_pct from r32 and r28.

We use the ratios and not ramp_k's slope with a V_R, because ramp_k feeds the cell from its own diode units into a 400 kOhm string. Its slope and the loop's V_R would then belong to two different currents. f0 needs no current at all.

| Corner | k_ratio | cramp_pf | R_T code 0 | R_T code 32 | R_T code 63 |
|---|---|---|---|---|---|
| tt | 0.99995 | 0.6767 pF | 275.3 kOhm | 373.7 kOhm | 502.6 kOhm |
| ss | 0.99999 | 0.7602 pF | 302.8 kOhm | 411.2 kOhm | 553.0 kOhm |
| ff | 0.99991 | 0.5984 pF | 243.8 kOhm | 331.0 kOhm | 445.0 kOhm |

Both benches run on schematics (`signoff sim benches/blocks/odeum_blocks.toml ramp_k --corner C`, and the same for trim_dc), because the block configuration lists no layout. The osc runs simulate the extracted ramp cell with the schematics of the other cells.

## Nine points

Each row is one `signoff sim signoff/odeum_wake.toml osc --corner C --samples 0 --at code=N` (schematic, ramp cell extracted). f0 is from the block runs above.

| Corner | Code | f | f0 | e_f | lock_pct | e_f + lock_pct |
|---|---|---|---|---|---|---|
| tt | 0 | 1.3152 MHz | 1.3421 MHz | -2.00% | +0.73% | -1.27% |
| tt | 32 | 0.9720 MHz | 0.9885 MHz | -1.67% | +0.33% | -1.34% |
| tt | 63 | 0.7255 MHz | 0.7351 MHz | -1.31% | -0.07% | -1.38% |
| ss | 0 | 1.0605 MHz | 1.0859 MHz | -2.34% | +0.83% | -1.52% |
| ss | 32 | 0.7851 MHz | 0.7997 MHz | -1.83% | +0.36% | -1.47% |
| ss | 63 | 0.5865 MHz | 0.5946 MHz | -1.37% | -0.07% | -1.44% |
| ff | 0 | 1.6802 MHz | 1.7136 MHz | -1.95% | +0.84% | -1.11% |
| ff | 32 | 1.2408 MHz | 1.2623 MHz | -1.70% | +0.44% | -1.25% |
| ff | 63 | 0.9256 MHz | 0.9387 MHz | -1.39% | +0.04% | -1.36% |

The changes from code 32 agree:

| Corner | Codes | Change of e_f | Change of -lock_pct | Difference |
|---|---|---|---|---|
| tt | 32 to 0 | -0.33% | -0.40% | +0.07% |
| tt | 32 to 63 | +0.36% | +0.40% | -0.04% |
| ss | 32 to 0 | -0.51% | -0.47% | -0.05% |
| ss | 32 to 63 | +0.46% | +0.42% | +0.03% |
| ff | 32 to 0 | -0.25% | -0.40% | +0.15% |
| ff | 32 to 63 | +0.31% | +0.41% | -0.10% |

The absolute values do not. f sits 1.11 to 1.52% further below f0 than the lock figure says, at every point.

## What lies outside the figure

To split the gap we ran a copy of each of the nine osc decks with more nodes saved (IR, and CHG_A, CHG_B, SEL_A, SEL_B and STEER inside the ramp cell) and the waveforms written without linearising. The copies reproduce freq_mhz and lock_pct of the bench to every printed digit. The active ramp is taken as VA while CHG_A is high and VB while CHG_B is high. Every term is in % of V_R.

| Corner | Code | lock_pct | Hand-over | Start of the ramp | Kick on V_R | C of ramp_k against the loop |
|---|---|---|---|---|---|---|
| tt | 0 | +0.73% | -0.15% | +3.64% | +0.39% | -4.33% |
| tt | 32 | +0.33% | -0.05% | +3.33% | +0.40% | -4.19% |
| tt | 63 | -0.07% | +0.06% | +3.17% | +0.40% | -4.18% |
| ss | 0 | +0.83% | -0.36% | +3.19% | +0.36% | -3.96% |
| ss | 32 | +0.36% | -0.10% | +2.88% | +0.39% | -3.84% |
| ss | 63 | -0.07% | -0.01% | +2.84% | +0.40% | -3.84% |
| ff | 0 | +0.84% | -0.09% | +4.17% | +0.40% | -4.75% |
| ff | 32 | +0.44% | -0.01% | +3.78% | +0.41% | -4.58% |
| ff | 63 | +0.04% | +0.04% | +3.57% | +0.41% | -4.53% |

To first order e_f + lock_pct = hand-over + start - kick + C term, and the sum meets the last column of the nine-point table within 0.05% at every point.

- **Hand-over** (VACT mean against the active ramp mean). VACT follows the old ramp down through its reset until the old select opens, 6.2, 9.2 and 4.6 ns after the swap at tt, ss and ff. As that select turns off, VACT is pulled 14 to 16 mV below ground, where it floats until the new select closes 10 to 20 ns after the swap. lock_pct is the amplifier's balance at its own pins, and the active ramp sits at lock_pct minus this term. At ss code 0 the active ramp's mean is +1.18% above V_R against a lock_pct of +0.83%. That figure moves from +1.07 to +1.26% as the phase boundary moves from 30 to 70% of the CHG swing.
- **Start of the ramp.** At each swap STEER still holds the old peak, and it dumps its charge on the new capacitor as CHG switches. VA steps by 2.6 to 3.3% of V_R as CHG switches (within 0.3 ns at tt, code 32), which takes 10 to 12 fF on STEER (the extraction gives it 9.5 fF of wiring). With the later join of VACT and the ramp's curvature, the mean of the active ramp lies 2.8 to 4.2% of V_R above that of a straight ramp from zero with the loop's slope and half period. The loop holds the mean including that start, so the ramp ends earlier and f rises by the same share. The loop cannot cancel it as it cancels comparator delay, because it only sets where the ramp ends.
- **Kick on V_R.** The amplifier's input chopper puts charge on V_R at every swap, and the mean of V_R sits 0.36 to 0.41% above I R_T. The lock figure takes the raised V_R as its reference and does not see it, while f falls by it. I R_T is found from the upper section of the string, which carries I alone, so I = (mean V(IR) - mean V(VR)) / (R_string - R_T) with R_string and R_T from trim_dc. At code 63 the tap sits at the top and that section vanishes, so the current of code 32 is used (codes 0 and 32 agree within 0.03%).
- **C of ramp_k against the loop.** The loop's ramp node carries 28 to 31 fF more than cramp_pf, from the slope in the loop and the current found above. The loop simulates the extracted cell with the core's own loads, and ramp_k the schematic with stand-in loads (10 fF on VA and 30 fF on VACT). This term belongs to the prediction, not to the loop.

The start and the C term are close to fixed shares of V_R at one corner, since STEER's charge scales with the peak and the peak with V_R. They therefore drop out of the changes from code to code. They do not drop out exactly: from code 32 to code 0 the start grows by 0.31 to 0.39%, while the hand-over falls by 0.08 to 0.26% and the C term by 0.12 to 0.17%, and these largely cancel.

## Consequences

- lock_pct measures the balance of the averaging loop at the amplifier, and it tracks the change of f with the trim code within 0.15%. It is not the frequency error against k / (4 R_T C). In the loop the ramp's start puts f 2.8 to 4.2% high and the kick 0.4% low.
- A change of the hand-over, of the charge on STEER or of the chopper's charge on V_R moves f without moving lock_pct. The amplifier's attempts 5 and 6 differ in their inputs, and that may explain why the lock figure rose by 0.49% while f rose by 0.24% (section "Attempt 6: held mirror inputs" of the note "Loop amplifier matching"). This was not rerun.
- A figure that follows f itself can be taken from nodes that the osc bench already saves. With s the slope of VA and of VB between 0.5 V_R and 1.5 V_R on the first ramps of the window, lock_f_pct = 100 (s / (4 f V_R) - 1) measures f against the loop's own slope and V_R. It covers the amplifier's balance, the hand-over and the ramp's start, and leaves out only the kick. In the copies of the nine runs it reads -2.76, -2.95 and -3.25% at tt, -2.00, -2.41 and -2.83% at ss and -3.23, -3.34 and -3.57% at ff (codes 0, 32 and 63).
