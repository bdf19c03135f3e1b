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

## Attempt 6: held mirror inputs

The 4 fF cross capacitors cancel the swap charge for one V_R and one corner pair only, so we tried to remove the charge at its cause. Each mirror input became a flipped follower: the pair drains land on F1 and F2, the sources of MF1 and MF2 (nfet 12/0.3, gate on NCAS), which carry only a 50 nA feed current into the mirror gates A1 and A2. F then sits a fixed V_GS below NCAS whatever the pair current, so both drains see one voltage across the swap and the cross capacitors go. The pair became two 0.42/0.5 units a side, and the feed sources swap under cascodes like the mirror units. The generator change is kept in doc/notes/attempts/ota-held-inputs.patch.

| Run (schematic, tt) | Attempt 5 | Attempt 6 |
|---|---|---|
| ota_bal_sym (bench bias, 500 ns sawtooth, output at 0.4 V) | -0.13% | -0.84% |
| as above, pair chopper held | not run | -0.41% |
| as above, mirror and feed swaps held | not run | -0.83% |
| as above, every switch held | not run | -0.35% |
| ota_bal at the loop's operating point, code 32 | +0.72% | +1.19% |
| osc, code 32 | 0.9730 MHz, lock +0.76%, 4.10 uA | 0.9753 MHz, lock +1.25%, 4.44 uA |

- The held inputs work as meant at the swap. F1 and F2 agree within 2 mV when the chopper switches, and the pair chopper's share of the error fell from about -1.0% (attempt 2) to -0.43%.
- The feed current is too small for a current step. When the ramp resets, the full tail current lands on F2 at once and A2 can only rise at 50 nA into about 66 fF of mirror gates, so F2 rises by up to 0.17 V for about 80 ns. In the loop the chopper switches while VACT discharges, so this excursion is carried across the swap and brings part of the drain charge back.
- With MF at W/L 8 the input cascodes MN1C and MN2C sat 0.067 V above their sources, below four U_T, and the mirror positions no longer matched. W/L 40 raised the margin to 0.095 V and moved the error by only 0.09%.
- With every switch held the error is -0.35%, which the chopper cannot remove because it comes from the positions (cascode drains at F, OUT and PD) rather than from the devices. The bottom units sit at V_DS of about 0.11 V, four U_T, where a few mV between positions moves the ratio by tenths of a percent.
- The lock rows fail at tt with this attempt (+1.25% against 1%), so attempt 5 stays in the design.

The next attempt needs a faster held input (more feed current, or a class-AB pull on A) and more V_DS on the bottom units, which competes with the sink's headroom at the lowest V_TH. The lock figure itself must also be checked against what sets the frequency. Between attempt 5 and attempt 6 the lock figure rose by 0.49% while f rose by 0.24%, so the mean of VACT against V_R is not the frequency error. The runs that tie it to k / (4 R_T C) at every corner and at codes 0 and 63 are not run yet.

## Attempts 7 and 8: what the remaining error follows

The runs below vary attempt 6 on ota_bal_sym (schematic, tt, bench bias, output at 0.4 V). Each changes one thing in a copy of the netlist or the bench.

| Change | bal_err |
|---|---|
| attempt 6 as above | -0.84% |
| drain chopper make before break (CAB/CBB), so the pair drains never float (attempt 7) | -0.88% |
| PMOS output cascodes at L 4 | -0.97% |
| PMOS and NMOS cascodes at L 4 | -0.99% |
| bottom units at 0.16 V and 0.21 V of V_DS (NCAS replica in the bench) | -0.75%, -0.73% |
| feed current three times larger | -0.92% |
| sawtooth period doubled | -0.55% |
| chopper 5 ns after the sawtooth reset starts, in place of 1 to 2 ns before | +3.04% |
| VA and VB on their own chopper inputs, so the pair keeps its state across the swap (attempt 8) | -1.44% |
| attempt 8 with the chopper 5 ns after the reset starts | +3.06% |
| attempt 8 with the mirror and feed swaps held | -1.33% |

- About -0.45% scales with the period, so it is a charge at each swap, and about -0.35% does not.
- The swap's timing against the reset moves the error by about 4% for 6.5 ns, in attempt 6 and in attempt 8 alike. In the loop that timing is set by gate delays in the latch, the ramp cell and the chopper drivers, which move with the corner. The current at the pair output integrates to the same charge across the switching glitch itself (within 0.01 fC), so the charge is not injected by the switches. It is carried by the current step that lands on F1 and F2 around the swap.
- Neither the cascode quality nor the bottom units' V_DS nor the feed current is the cause.

The next attempt has to fix the order and spacing of the reset and the swap by construction (one edge, with the swap a defined time before the ramp reset at every corner), and then remove the charge of the current step at the held inputs. Until then attempt 5 stays in the design and the lock rows at codes 0 and 63 are not built.

## Attempt 9: swap ahead of the reset

The chopper drivers (CA, CB) are two gates behind PH and the ramp cell's reset (RST_A) is one gate behind it, so in the loop the swap and the reset race within about a nanosecond. Attempt 9 keeps the held inputs and the feed swap of attempt 6, makes the pair two 0.42/0.5 units a side, removes the cross MIMs, and delays PH and PHB inside a copy of the ramp cell by two inverters (W 0.42, L 1) ahead of its reset gates. The amplifier should then swap while the loop is still in its settled high state, where F1 and F2 agree within 3 mV.

- The reset still followed CA by only about 1 ns at tt.
- Inverters of L 2 and L 4 in the ramp cell stopped the oscillator from running at its period: with V_TH held at 0.35 V the period fell from 977 ns to 830 and 528 ns. The ramp's select timing would have to be designed again around the longer delay, so no patch of the ramp cell is proposed.
- With the tail cascodes of attempt 10, ota_bal reads +1.09% at tt (run a10_bal_tt, the ramp cell's schematic with the delay). The same bench reads +0.94% on attempt 5 (run a5_bal_tt).

## Where the rest of the error comes from

The runs below are one transient each of the ota_bal circuit (tt, code 32, V_TH held at 0.35 V, 0.5 ns step, the project's spice options). The balance is taken from the mean output current over four periods with the slope that ota_bal measures (1.7 nA per %). A run is named after its folder. Every netlist is a schematic.

| Run | Amplifier | Balance |
|---|---|---|
| p_ideal | tanh of the input with the tail current, no devices | -0.06% |
| p_base_static | attempt 5, chopper and swaps held | +0.80% |
| p_pair | attempt 5's pair and tail, mirrors replaced by the difference of the drain currents | +0.80% |
| p_pair_it | as p_pair, tail devices replaced by a current source | +0.12% |
| p_pair_ct | as p_pair, 20 fF more on TAIL | +3.03% |
| p_pair_ib | as p_pair, PBIAS, PCAS and NCAS from sources inside the amplifier | +0.21% |
| p_a10_static | attempt 10, chopper and swaps held | +0.76% |
| p_a10_static_ib | as p_a10_static, bias from sources inside the amplifier | +0.25% |
| p_a10_static_rc | as p_a10_static, each bias line through 1 MOhm into 1 pF | +0.29% |
| p_a10 | attempt 10 chopped, ramp cell without the delay | +0.94% |
| p_a10_rc | as p_a10, each bias line filtered | +0.46% |
| p_a10_rcp | as p_a10, PBIAS alone filtered | +0.44% |
| p_a10_rccn | as p_a10, PCAS and NCAS filtered | +0.95% |

- Without any switching the amplifier already reads +0.8% at the loop's operating point, while its DC transfer averaged over a linear ramp from 0 to 2 V_R gives -0.06% (attempt 5) and -0.16% (attempt 10). The error is dynamic, and chopping cannot remove it because it does not change sign with the pair or the mirror units.
- The pair and its tail carry it. The tail node follows the lower gate, so it rises with the ramp up to the crossing, where its charging current is shared between the drains, and falls at the reset after VACT has already left, wholly through the source-side device. Each ramp therefore leaves about C_TAIL times 2 n U_T on the source side, about 0.11% of balance a fF at tt. Attempt 10 narrows the tail cascodes to W 0.42 for this reason.
- The shared bias lines jump at every swap, by 4.1 mV on PBIAS, 9.4 mV on PCAS and 12.0 mV on NCAS peak to peak over a period (run p_a10_static). At 4 mV on PBIAS a weak-inversion tail moves its current by about 12% while the glitch lasts. A low-pass filter on PBIAS inside the amplifier removes most of this share. PCAS and NCAS matter little.
- What remains with clean bias, about +0.25% held and +0.45% chopped, is the tail node's charge above and the swap itself.

The tail node's charge grows with the layout. The pair's n-well is tied to TAIL, so its capacitance to the substrate lands on that node once the cell is drawn.

## Attempts 10 to 15

| Attempt | Change | ota_bal tt / ss / ff (code 32) | Runs |
|---|---|---|---|
| 5 | first cut with the 1.4 um cross MIMs, for reference | +0.94% / +1.15% / not run | a5_bal_tt, a5_bal_ss |
| 10 | as 9, tail cascodes at W 0.42 | +1.09% / not run / not run | a10_bal_tt |
| 11 | as 10 without the ramp cell's delay; PBIAS enters the tail and feed sources through a 0.5/20 NMOS with its gate at VDD, into four 5/5 PMOS capacitors (about 0.9 pF) | +0.52% / +0.49% / +0.48% | a11_bal_tt, a11_bal_ss3, a11_bal_ff |

- Attempt 11 needs no change in the latch or the ramp cell and has no capacitor tuned to a charge. Its corner spread is 0.04%, but it sits about +0.5% off at every corner, outside +/-0.3%.
- At the V_R of code 0 at ss (109 mV, V_TH at lock 0.19 V) it reads +0.50%, and at the V_R of code 63 at ff (312 mV) +0.42% (runs a11_bal_ss_c0, a11_bal_ff_c63).
- Its supply current is 0.77 uA at tt against 0.43 uA for attempt 5 (probe runs p_a11_i, p_base_i). The two feeds appear in both mirror branches as well, so they cost four times their current.
- ota_ac keeps its phase margin at 80.2, 78.1 and 79.9 degrees at tt, ss and ff (runs a11_ac_tt, a11_ac_ss, a11_ac_ff). With the output at 0.2 V the gain is 47.3 dB at tt and 52.8 dB at ss, below attempt 5's 58.4 dB and the 70 dB budget, because the feed current flows through the sink as well.
- Filtering PCAS and NCAS the same way (attempt 12) reads +0.57% in the probe against +0.55% for attempt 11 (runs p_v12a, p_a11), so those lines stay as they are.
- Delaying the pair's swap by four inverters of L 2, about 6 ns after PH, puts it on the current step at the held inputs and reads -1.06% (attempt 13, run p_v12b). Held inputs only settle about 80 ns after the step, which is more than half of the low state at ff and code 0.
- Tying the pair's wells to SUPPLY in place of TAIL (attempt 15) reads +0.64% in the probe, so the junctions inside the pair are not the larger part of the tail node's capacitance (run p_v14).
- Halving the feed current with feed sources of L 8 (attempt 14) reads +0.31% in the probe at 0.59 uA (run p_v15), and ota_bal gives +0.29% at tt, +0.23% at ss and -1.48% at ff (runs a14_bal_tt, a14_bal_ss, a14_bal_ff). Feeds of L 12 and L 16 read -5.8% and -7.3% (runs p_v17, p_v16). The slower held input trades its own charge against the tail node's, which holds at one corner only, so attempt 14 is no fix. At ss it gains 56.5 dB with the output at 0.2 V and keeps 77.0 degrees (run a14_ac_ss).

In the whole loop (osc, ramp cell extracted, other cells on their schematics), attempt 11 holds the lock rows at every corner and code and moves f at code 32 by about +0.5%:

| Corner | freq_mhz, code 32 | lock_pct, codes 0 / 32 / 63 | idd_ua, code 32 | Run |
|---|---|---|---|---|
| tt | 0.9769 | +0.76 / +0.58 / +0.44 | 4.68 | a11_osc_tt |
| ss | 0.7889 | +0.89 / +0.66 / +0.44 | 3.34 | a11_osc_ss |
| ff | 1.2485 | +0.66 / +0.49 / +0.32 | 6.51 | a11_osc_ff |

The same bench on attempt 5 at tt reads 0.97201 MHz with lock at +0.73, +0.33 and -0.07% and 4.34 uA (run a5_osc_tt).

## Bench changes since attempt 9

- ota_bal ran out of clock edges at ss: at 0.79 MHz four periods from 8 us do not fit in 14 us. Its runs now end at 17 us, which also leaves room for code 63 at ss.
- At ss the transient operating point can leave the latch balanced with Q and QB near 0.7 V, and the ramps never start. The bench now starts with the latch set and both ramps at ground.
- The ota_bal figures above were taken with a 0.5 ns step. With the project's tolerances a 2 ns step gives the same balance within 0.01% (attempt 5 at tt: +0.938% and +0.939%, runs base_bal_tt and a5_bal_tt; attempt 11 in the probe: +0.56% and +0.55%, runs p_a11_2n and p_a11), so the bench keeps 2 ns.

## Status after attempt 15

Attempt 5 stays in the design and its generator is unchanged. Attempt 11 comes closest. It removes the cross MIMs without a change in the latch or the ramp cell, draws the pair two units a side and holds its balance within 0.1% across corners and codes, but at +0.4 to +0.5%, and it costs 0.34 uA and 6 dB of gain at 0.2 V. The swap still races the reset, so its order is not fixed by construction. Its spread over the 30 mismatch samples has not been run.

The next attempt has to take capacitance off the tail node and keep it off in the layout, where the pair's n-well adds its capacitance to the substrate, and find a held input that settles within a few nanoseconds of the current step without four times its feed current. Only then does a swap ahead of the reset or well after it leave no charge behind.
