# Loop amplifier matching

The loop amplifier works large-signal on the sawtooth, so its whole contribution to the frequency error is the pair offset (V_os / V_R) and half the source/sink imbalance of its mirrors. The first cut gives sigma(bal_err_pct) = 3.97% over 30 fixed-seed samples at tt (ota_bal, schematic), against a share of about 0.6% under the specification's spread row. Its systematic bal_err is +0.48%, and the closed loop at tt locks at -0.89% against the +/-1% lock row, so a fix must not move the systematic error.

A chopper over the pair and the NMOS mirrors is ruled out, because the mirrors' 60 to 70 ns delay then adds into the period (ota_delay). Only parts with a delay well under 1 ns may sit inside a chopper that switches at the ramp swap.

## Bench changes

The attempts below use ota_bal with PH and PHB driven from the sawtooth (each edge 1 to 2 ns ahead of the reset, 1 ns apart), the average taken over two sawtooth periods, and an NCAS replica (a 2/2 cascode at 0.2 uA with its source at 0.11 V). With that NCAS the first cut gives +0.56% systematic and 4.02% sigma. ota_bal also prints the mean shift of V_R (vr_shift_uv) from the charge that the input chopper moves onto it through the 100 kOhm source.

## Attempts

| Attempt | Change | bal_err tt, 30 samples (sigma) | bal_err nominal tt / ss / ff | pm_deg tt / ss / ff |
|---|---|---|---|---|
| 1 | pair chopped at PH, gates and drains swapped, pair 1/0.5, mirrors as first cut | 4.23% | -1.10% / not run / not run | 78.6 / not run / not run |
| 2 | as 1, and every 1:1 mirror (both NMOS, PMOS) swaps its two units under the cascodes at PH, B = 1, C_I 1 pF | 0.223% | -1.25% / -0.83% / -1.33% | 79.9 / 79.0 / 79.2 |
| 3 | as 2, pair 0.42/0.5 | 0.244% | -1.12% / -0.72% / -1.16% | 80.5 / 79.8 / 80.1 |
| 4 | as 2, pair drains shorted while CA, CB, PH and PHB are all low | not run | -1.34% / not run / not run | not run |
| 5 | as 3, a 1.4 x 1.4 um MIM cap from each pair drain to the opposite gate | 0.271% (mean -0.11%) | -0.13% / +0.53% / -0.54% | 80.6 / 79.8 / 80.1 |

Every figure is from a schematic netlist of the loop amplifier with its wire-load estimates, run through `signoff sim` on ota_bal and ota_ac. The samples are the 30 fixed-seed mismatch samples at tt.

- Attempt 1 shows that the mirrors, not the pair, set the spread once the NCAS replica holds the sink drains at 0.11 V. Chopping the pair alone did not reduce sigma.
- Attempt 2 meets the spread share with margin. The swaps sit at the cascode sources, where both units see the same voltage, so the mirror waveforms stay those of an unchopped amplifier and the mirror delay still cancels. B = 1 with C_I = 1 pF keeps tau = 2 C_I V_R / (B I_tail) at 2 us and the unity-gain frequency at 0.24 MHz. The supply current in preset reads 0.38 uA (ota_preset, tt) for both the first cut and attempt 2. The running current was not measured.
- The systematic error moved to -1.25% at tt, outside +/-0.5%. It comes from the swap itself. The pair drain nodes carry the on-mirror's voltage to the off-mirror, and during the 1 ns gap between PH and PHB the tail charge lands on the drain that is then switched to the source mirror. Adding 2.5 fF to each pair drain moves bal_err by a further -0.65%.
- Attempt 3 cuts the pair drain capacitance and recovers 0.13%, which is not enough.
- Attempt 4 never shorts the drains. The CA/CB buffers turn the 1 ns PH/PHB gap into about 0.2 ns, and PHB is already up when CA falls, so GAP stays low. The extra switch only adds drain capacitance.
- To split the remaining error, we ran attempt 2 at tt with the switches held static. With the mirror swap held, bal_err is -1.17%. With the pair chopper also held, it is -0.19%. The pair chopper therefore accounts for about -1.0%.
- Test caps of 2 fF on each pair drain move bal_err by -0.24%/fF to ground, -0.68%/fF to the own gate and +0.18%/fF to the opposite gate. This fits a drain that rises by dV (0.11 V at tt) while on the sink mirror and falls while on the source mirror, against a gate that moves 0.2 V more on one side than the other at the swap. A cap to the opposite gate therefore cancels the drain error, at a ratio near 0.2 V - dV to dV.
- With ideal 5 fF caps, attempt 5 reads -0.08% / +0.30% / -0.31%. The MIM caps widen the spread, because ss pairs with cap high and ff with cap low, and a 1.4 um plate moves by more than the 12% of a large one. A 1.53 um plate gave +0.03% / +0.76% / -0.40%. The 1.4 um plate balances ss against ff.
- The spread between ss and ff follows dV, which scales with temperature, and every cap on the drains adds to it. The ground and own-gate capacitance at the drains must come down before the cancellation can meet +/-0.3%.
- Attempt 5 holds a preset current of 0.379 uA (ota_preset, tt), unchanged. The running current and the output range at ss were not measured for attempt 5.

## Status

Attempt 5 replaces the first cut. Its spread is 0.271% over 30 samples at tt, and its systematic error is -0.13%, +0.53% and -0.54% at tt, ss and ff, so the corners still sit outside +/-0.3%. V_R moves by +153 to +216 uV through the 100 kOhm source. The open items are the drain capacitance to ground and to the own gate, which sets the ss to ff spread, and the running current.
