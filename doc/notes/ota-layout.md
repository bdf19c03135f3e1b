# Loop amplifier layout: split feed sources and the chopper phases

The amplifier is drawn in eight rows by layout/odeum_ota.tcl. The filter resistor sits on top, beside the NMOS halves of the chopper phase gates, over the PMOS well that holds the filter capacitors with the PMOS halves of the phase gates and the static logic, the output mirror and the tail with the feed sources. Below these come the input pair in its own well on TAIL, the choppers with the fold cascodes, the NMOS cascodes with their swap switches, and the NMOS mirror units with the static NMOS logic. C_I is one MIM under the rows. The pair is an ABBA row with a dummy at each end, and the bottom units of the NMOS mirrors and of the PMOS output mirror are split in two halves of their width, so that each swapped pair is interdigitated as ABBA.

The six phase lines (CA, CB, CAB, CBB and the input chopper's CIA and CIB) never share a channel edge with an analog net. In a channel they come in two groups by the direction of their edge at a swap (CA, CBB, CIA with PH, and CAB, CB, CIB with PHB), with the static logic between the groups. Lines of one group may lie side by side, since no charge moves between them, and a VSS shield track parts a phase from an analog net or from a line of the other group. The phase trunks run on metal4 with a metal3 pad at each landing, at least 2 um from each other and 1 um from every other trunk.

## Gain lost with split feed sources

The feed sources MB1 and MB2 were first split in the same way, into two units of W 0.5 and L 4 each.

- Effect: ota_ac at tt on the schematic read a0_db 41.3 and a0_op_db 55.5, against 46.5 and 63.0 with the feed sources left whole (both with the mirror units split). The phase margin barely moved (81.2 against 80.2 degrees). The deck that `signoff sim` writes was run once with each netlist.
- Cause: at W 0.5 the PMOS model gives a different current per width than at W 1, so the split feed delivers more current into the fold. That lowers the output resistance of the mirrors and the gain with it. The mirror units split from W 2 to W 1 (NMOS) and from W 4 to W 2 (PMOS) cost under 1 dB.
- Fix: MB1 and MB2 stay single W 1 units, placed side by side between the supply switch and their swap switches. Their mismatch is still chopped at PH. An interdigitated feed would need units whose width keeps the model's current per width, which the schematic does not have.

## Input chopper overlap at the swap

- Effect: with the first cut drawn, osc at tt, code 32 read 1.0173 MHz and a lock of -0.071% against 0.97908 MHz and +0.515% on the schematic, and 5.23 against 4.77 uA (`signoff sim signoff/odeum_wake.toml osc --corner tt --samples 0`, extracted and schematic amplifier).
- Cause: CA and CB ran side by side over most of their length, with 20 fF between them, and both drove the input chopper. In the extracted cell both stayed above 0.7 V for about 3 ns at each swap, so the switches from INP and from INNI to the same pair gate conducted together just as VACT fell to ground at the ramp reset. V_R dipped from 0.19 to 0.045 V and took about 100 ns to recover, so its mean fell by 4.4%.
- Fix: the input chopper has its own phases CIA and CIB from a NOR latch fed by CAB and CBB, so that each rises only once the other is low, whatever the edges of CA and CB. The drain chopper and the mirror and feed swaps keep CA and CB. In the layout the phase lines are shielded as above, and the phase gates moved from the bottom row to the top, next to their PMOS halves, which shortened every phase line. The extracted CA to CB capacitance is now 3.9 fF, and no phase line has more than 0.6 fF to OUT, A1, A2, F1, F2, G1 or G2.

With minimum-width pull-ups the extracted CIA rose 8 ns after PH, against 0.6 ns on the schematic, and the late swap moved the lock to -2.16% (1.0237 MHz, same command). Pull-ups of three times the minimum width brought this to 2.7 ns. The next section takes the edges within about 1 ns of the schematic's.

## Phase edges and line loads

The phase gates are sized for the extracted line loads, and the lines are shorter.

- Gates. The NOR stages on PH and PHB have PMOS of 3.78 um (gate on PH or PHB, which the latch drives) and 5 um (static gate) at L 0.35, and an NMOS of 0.84 um on PH or PHB. The CA and CB inverters have 2.52 and 0.84 um. The NOR latch that makes CIA and CIB has PMOS stacks of 3.78 um and NMOS of 0.84 um. Logic PMOS keep L 0.35.
- Layout. The output mirror's four swap switches and both cascodes sit together at the end of its row next to the feed swaps, so that CA and CB no longer cross the mirror row. The phase tracks are grouped by edge direction as above, which removes most of the shields in the logic channels and about 6 um of cell height. The phase trunks moved to metal4.

| Line | Extracted wiring, first cut (fF) | Extracted wiring, now (fF) |
|---|---|---|
| CA | 33.9 | 24.8 |
| CB | 29.4 | 22.9 |
| CAB | 44.4 | 35.9 |
| CBB | 37.5 | 35.4 |
| CIA | 24.2 | 23.4 |
| CIB | 25.7 | 22.9 |

These are the sums of the wiring capacitors on each line in the netlist that `signoff extract signoff/odeum_ota.toml odeum_ota` writes. Counting the coupling between lines whose edges go opposite ways twice and that between lines of one group not at all, the charge that a period draws is that of 169 fF at the supply, against 217 fF before.

Edges in ns from PH crossing 0.9 V to the line crossing 0.9 V, code 32, from the osc deck of each run below with the phase lines written out (schematic / extracted):

| Corner | CIA rise (PH rise) | CIB rise (PH fall) | Largest other gap |
|---|---|---|---|
| tt | 0.40 / 0.82 | 0.74 / 1.33 | CA fall 0.40 / 0.87 |
| ss | 0.56 / 1.34 | 1.23 / 2.31 | CA fall 0.64 / 1.51 |
| ff | 0.32 / 0.62 | 0.52 / 0.95 | CA fall 0.29 / 0.63 |

The largest gap is 0.6 ns at tt, 1.1 ns at ss and 0.45 ns at ff, against 2.3 to 2.6 ns at tt before. The slowest stage is still the NOR that drives CAB or CBB up through its PMOS stack into about 36 fF of wiring, which is why its PMOS are the widest. At PH fall the extracted CA and CB are both above 0.35 V for a moment (0.47 V at ss), which the schematic never shows, because CA falls after that stack while CB rises after a single NMOS stage. The input chopper is not affected, since CIA and CIB stay below 0.15 V while the other is high in both views.

The phase lines now barely move the lock. The osc deck at code 32 run with the extracted amplifier whose wiring capacitors were all removed except those on the phase lines (and on CA1, CB1, CIA1, CIB1, PH, PHB) reads +0.556% at tt, +0.851% at ss and +0.404% at ff, against +0.590%, +0.831% and +0.450% on the schematic of the table below.

| osc, `--samples 0` | Schematic amplifier | Extracted amplifier |
|---|---|---|
| tt, code 32 | 0.97893 MHz, +0.590%, 4.952 uA | 0.95146 MHz, +1.300%, 5.235 uA |
| tt, code 0 | 1.3285 MHz, +0.732%, 5.297 uA | 1.2878 MHz, +1.682%, 5.675 uA |
| tt, code 63 | 0.72787 MHz, +0.583%, 4.705 uA | 0.70887 MHz, +1.109%, 4.916 uA |
| ss, code 32 | 0.78887 MHz, +0.831%, 3.484 uA | 0.76897 MHz, +1.502%, 3.695 uA |
| ss, code 0 | 1.0695 MHz, +0.945%, 3.705 uA | 1.0402 MHz, +1.834%, 3.989 uA |
| ss, code 63 | 0.58723 MHz, +0.808%, 3.325 uA | 0.57335 MHz, +1.322%, 3.484 uA |
| ff, code 32 | 1.2523 MHz, +0.450%, 7.134 uA | 1.2128 MHz, +1.230%, 7.511 uA |
| ff, code 0 | 1.7000 MHz, +0.637%, 7.761 uA | 1.6412 MHz, +1.704%, 8.263 uA |
| ff, code 63 | 0.93060 MHz, +0.416%, 6.685 uA | 0.90332 MHz, +0.988%, 6.970 uA |

Both columns come from `signoff sim ... osc --corner X --samples 0` on one netlist, the left one with a copy of signoff/odeum_wake.toml that lacks the amplifier's layout key. The ramp cell and the comparators are extracted in both. Every extracted lock figure but ff at code 63 (+0.988%) is now above the 1% of the lock rows, for the reason below.

## Lock offset of the analog wiring

- Effect: with the phase edges near the schematic's, the extracted lock reads 0.5 to 1.1% above the schematic's at every corner and code (table above), where the first cut differed by +0.22% at tt.
- Cause: the wiring on the analog nets, mostly on TAIL, and not the phase lines. The osc deck at tt, code 32, run with the extracted amplifier, reads +1.357% with the wiring capacitors of the phase lines removed, and +1.383% with those of the first cut removed, so the first cut's late swaps (about -0.56% for each ns of CIA delay) had hidden an offset of the same size. TAIL carries 7.3 fF of wiring, which at about 0.1% a fF (the figure given for the tail cascodes in the schematic) accounts for most of the offset, and it couples to X1 four times as much as to X2 in the pair's channel. The rest is spread over the pair drains and the inputs (table below).
- Fix: not made here. It needs less capacitance on TAIL than this layout gives (the pair's sources and the tail cascodes are joined through a 10 um track and a 4 um trunk beside X1), or a schematic that carries the drawn TAIL load, so that the lock rows are judged on an amplifier designed for it.

The same deck with the extracted wiring of the named nets removed is below. These runs used the extraction of a first sizing of the gates (NOR PMOS of 2.52 and 3.78 um, edges about 0.3 ns later than now), whose analog wiring is the same.

| Wiring removed (extracted amplifier, tt, code 32) | Lock |
|---|---|
| none | +1.363% |
| TAIL and TAILC, all | +0.853% |
| TAIL to VSS only (3.1 fF) | +1.061% |
| TAIL to X1 and X2 only (1.4 and 0.4 fF) | +1.169% |
| X1 and X2, all | +1.111% |
| F1 and F2, all | +1.347% |
| INP, INN, INNI, G1, G2, all | +1.272% |
| U5, U6, P5, P6, PD, OUT, all | +1.321% |

## What still separates the drawn amplifier from its schematic

- Frequency. The extracted f is 2.8% low at tt, 2.5% at ss and 3.2% at ff. Most of it is the wiring on the amplifier's inputs, which the schematic lacks: about 6 fF on each pair gate, 5.1 fF on INNI, 1.2 fF on INN and 2.6 fF on INP, and VACT carries INN, INNI and one gate (with that wiring removed from the first sizing's extraction, f at tt, code 32 is 0.97191 MHz). The trim is centred on the macro's configuration, which simulates the amplifier's schematic (below), so once the drawn amplifier is in that configuration every best code moves down by about three.
- Lock. See the section above.
- Current. The extracted current is 0.28 uA above the schematic's at tt, code 32, 0.21 uA at ss and 0.38 uA at ff (0.32, 0.23 and 0.44 uA with the wiring of the phase lines alone, at the schematic's frequency). The phase lines still carry 23 to 36 fF each. The 0.2 uA that was aimed at needs about 100 fF of switched charge, which means phase trunks much shorter than the 55 to 85 um that now run from the logic rows at the top to the fold and cascode rows.

ota_stability holds at 79.2, 77.1 and 78.9 degrees at tt, ss and ff (extracted, `signoff run signoff/odeum_ota.toml`), and the C_I fault still drops it to 51.5 degrees. The pd bench at ff with the extracted amplifier (`signoff sim signoff/odeum_wake.toml pd --corner ff --samples 0`) reads 6.42 nA against 50 nA, so the wider logic PMOS at L 0.35 cost no power-down current.

## Attempts in the loop and where the macro stands

| Drawn amplifier | lock_pct at code 32, tt / ss / ff | Worst of codes 0 and 63 | Runs |
|---|---|---|---|
| first cut, input chopper overlapping | -0.071 / -0.186 / not run | +0.597% (ss, code 63) | osc at tt and ss, extracted |
| break-before-make input chopper, phase pull-ups three times the minimum | +0.796 / +0.061 / +0.930 | +1.274% (ff, code 0) | ext2_tt, ext2_ss, ext2_ff |
| phase gates sized for their lines (this layout) | +1.300 / +1.502 / +1.230 | +1.834% (ss, code 0) | table above |

The lock rows (+/-1% at code 32, codes 0 and 63) fail with the drawn amplifier, so the macro's configuration (signoff/odeum_wake.toml) still simulates the amplifier's schematic, with the ramp cell and the comparators extracted. The drawn cell is signed off on its own row in signoff/odeum_ota.toml, and the item stands in signoff/pending until TAIL carries less charge or the schematic is designed for the drawn load.

