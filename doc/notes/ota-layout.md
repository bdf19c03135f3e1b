# Loop amplifier layout: split feed sources and the chopper phases

The amplifier is drawn in eight rows by layout/odeum_ota.tcl. The filter resistor sits on top, beside the NMOS halves of the chopper phase gates, over the PMOS well that holds the filter capacitors with the PMOS halves of the phase gates and the static logic, the output mirror and the tail with the feed sources. Below these come the input pair in its own well on TAIL, the choppers with the fold cascodes, the NMOS cascodes with their swap switches, and the NMOS mirror units with the static NMOS logic. C_I is one MIM under the rows. The pair is an ABBA row with a dummy at each end, and the bottom units of the NMOS mirrors and of the PMOS output mirror are split in two halves of their width, so that each swapped pair is interdigitated as ABBA.

The six phase lines (CA, CB, CAB, CBB and the input chopper's CIA and CIB) never share a channel edge with each other or with an analog net. Within a channel each has a static logic net or a VSS shield track on either side, and their metal3 trunks keep at least 2 um from each other and 1 um from every other trunk.

## Gain lost with split feed sources

The feed sources MB1 and MB2 were first split in the same way, into two units of W 0.5 and L 4 each.

- Effect: ota_ac at tt on the schematic read a0_db 41.3 and a0_op_db 55.5, against 46.5 and 63.0 with the feed sources left whole (both with the mirror units split). The phase margin barely moved (81.2 against 80.2 degrees). The deck that `signoff sim` writes was run once with each netlist.
- Cause: at W 0.5 the PMOS model gives a different current per width than at W 1, so the split feed delivers more current into the fold. That lowers the output resistance of the mirrors and the gain with it. The mirror units split from W 2 to W 1 (NMOS) and from W 4 to W 2 (PMOS) cost under 1 dB.
- Fix: MB1 and MB2 stay single W 1 units, placed side by side between the supply switch and their swap switches. Their mismatch is still chopped at PH. An interdigitated feed would need units whose width keeps the model's current per width, which the schematic does not have.

## Input chopper overlap at the swap

- Effect: with the first cut drawn, osc at tt, code 32 read 1.0173 MHz and a lock of -0.071% against 0.97908 MHz and +0.515% on the schematic, and 5.23 against 4.77 uA (`signoff sim signoff/odeum_wake.toml osc --corner tt --samples 0`, extracted and schematic amplifier).
- Cause: CA and CB ran side by side over most of their length, with 20 fF between them, and both drove the input chopper. In the extracted cell both stayed above 0.7 V for about 3 ns at each swap, so the switches from INP and from INNI to the same pair gate conducted together just as VACT fell to ground at the ramp reset. V_R dipped from 0.19 to 0.045 V and took about 100 ns to recover, so its mean fell by 4.4%.
- Fix: the input chopper has its own phases CIA and CIB from a NOR latch fed by CAB and CBB, so that each rises only once the other is low, whatever the edges of CA and CB. The drain chopper and the mirror and feed swaps keep CA and CB. In the layout the phase lines are shielded as above, and the phase gates moved from the bottom row to the top, next to their PMOS halves, which shortened every phase line. The extracted CA to CB capacitance is now 4.2 fF, and no phase line has more than 0.6 fF to OUT, A1, A2, F1, F2, G1 or G2.

With minimum-width pull-ups the extracted CIA rose 8 ns after PH, against 0.6 ns on the schematic, and the late swap moved the lock to -2.16% (1.0237 MHz, same command). The balance moves by roughly 0.4% for each ns that the input chopper lags the ramp reset. The phase pull-ups are now three times the minimum width, and CIA and CIB rise 2.7 and 3.3 ns after PH in the extracted cell (0.4 and 0.7 ns on the schematic). At tt neither CIA nor CIB passes 0.06 V while the other is high, in either view.

| osc, `--samples 0` | Schematic amplifier | Extracted amplifier |
|---|---|---|
| tt, code 32 | 0.97871 MHz, +0.571%, 4.826 uA | 0.96200 MHz, +0.796%, 5.210 uA |
| tt, code 0 | 1.3281 MHz, +0.712%, 5.128 uA | 1.3065 MHz, +0.961%, 5.648 uA |
| tt, code 63 | 0.72771 MHz, +0.571%, 4.610 uA | 0.71372 MHz, +0.881%, 4.894 uA |
| ss, code 32 | 0.78899 MHz, +0.792%, 3.405 uA | 0.78644 MHz, +0.061%, 3.697 uA |
| ss, code 0 | 1.0695 MHz, +0.909%, 3.598 uA | 1.0697 MHz, -0.050%, 3.997 uA |
| ss, code 63 | 0.58729 MHz, +0.773%, 3.266 uA | 0.58219 MHz, +0.462%, 3.481 uA |
| ff, code 32 | 1.2519 MHz, +0.434%, 6.938 uA | 1.2233 MHz, +0.930%, 7.463 uA |
| ff, code 0 | 1.6992 MHz, +0.620%, 7.495 uA | 1.6596 MHz, +1.274%, 8.204 uA |
| ff, code 63 | 0.93045 MHz, +0.408%, 6.539 uA | 0.90815 MHz, +0.867%, 6.931 uA |

Both columns come from `signoff sim ... osc --corner X --samples 0` on one netlist, the left one with a copy of signoff/odeum_wake.toml that lacks the amplifier's layout key. The ramp cell and the comparators are extracted in both. ota_stability holds at 79.2, 77.1 and 78.9 degrees at tt, ss and ff (extracted).

## What still separates the drawn amplifier from its schematic

- Frequency. The extracted f is 1.7% low at tt, 0.3% at ss and 2.3% at ff. Most of it is the wiring on the amplifier's inputs, which the schematic lacks: about 6 fF on each pair gate, 5.1 fF on INNI, 1.2 fF on INN and 2.6 fF on INP, and VACT carries INN, INNI and one gate. The schematic osc deck at tt, code 32, run in ngspice alone with these five capacitors added to VSS inside the amplifier, read 0.95675 MHz and +0.584% (against 0.97871 MHz and +0.571% without them). The ramp capacitor is re-centred on the extracted core, which takes up this load, but a schematic without it cannot come within 0.3%.
- Lock. The later phases in the extracted cell move the lock by +0.22% at tt, -0.73% at ss and +0.50% at ff, and ff at code 0 reads +1.274% against the 1% of the lock rows.
- Current. The phase lines carry 24 to 44 fF each (extracted), so every swap draws about 215 fC more from the supply than on the schematic, which is 0.38 uA at tt. Three lines switch up at each swap, so the 0.1 uA that would match the schematic needs under 10 fF a line. With the swap switches of the output mirror at both ends of its row, CA and CB alone cross 45 um of it.
