# Loop amplifier layout: split feed sources and the chopper phases

The amplifier is drawn in eight rows by layout/odeum_ota.tcl. The filter resistor sits on top, beside the NMOS halves of the chopper phase gates, over the PMOS well that holds the filter capacitors with the PMOS halves of the phase gates and the static logic, the output mirror and the tail with the feed sources. Below these come the input pair in its own well on WELL, the choppers with the fold cascodes, the NMOS cascodes with their swap switches, and the NMOS mirror units with the static NMOS logic. C_I is one MIM under the rows. The pair is an ABBA row with a unit of the well follower at each end in place of dummies, and the bottom units of the NMOS mirrors and of the PMOS output mirror are split in two halves of their width, so that each swapped pair is interdigitated as ABBA.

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
- Fix: the well follower and the third tail unit of the section "Lock on the fully extracted core" below. In this layout the pair's sources and the tail cascodes were joined through a 10 um track and a 4 um trunk beside X1, and the pair's well sat on TAIL.

The same deck with the extracted wiring of the named nets removed is below. The tt runs used the extraction of a first sizing of the gates (NOR PMOS of 2.52 and 3.78 um, edges about 0.3 ns later), whose analog wiring is the same. The ss runs used the layout of the table above (phase gates sized for their lines), from the deck of run base_ss (`signoff sim signoff/odeum_wake.toml osc --corner ss --at code=32 --samples 0`, ramp cell and comparators extracted), each in a copy with the wiring capacitors that touch the named nets taken out of the amplifier. A run is named after its folder.

| Wiring removed (extracted amplifier, code 32) | Lock at tt | Lock at ss | ss run |
|---|---|---|---|
| none | +1.363% | +1.491% | ss_none |
| TAIL and TAILC, all | +0.853% | +1.054% | ss_tail_all |
| TAIL to VSS only (3.1 fF) | +1.061% | +1.221% | ss_tail_vss |
| TAIL to X1 and X2 only (1.4 and 0.4 fF) | +1.169% | +1.340% | ss_tail_x |
| X1 and X2, all | +1.111% | +1.403% | ss_x_all |
| F1 and F2, all | +1.347% | +1.490% | ss_f_all |
| INP, INN, INNI, G1, G2, all | +1.272% | +1.388% | ss_in_all |
| U5, U6, P5, P6, PD, OUT, all | +1.321% | +1.463% | ss_out_all |
| A1, A2, B1, B2, UB1, UB2, S1 to S4, U1 to U4, all | not run | +1.373% | ss_mirror_all |
| every net but the phase lines | not run | +0.842% | ss_analog_all |

- At ss the wiring adds 0.65% to the schematic's +0.831%, and TAIL carries 0.44% of it. TAIL's coupling to the pair drains costs about as much a fF as its capacitance to the substrate (0.083 and 0.087% a fF).
- After TAIL come the mirror nets (0.12%, which includes the coupling of the swap nodes to their own phase lines), the inputs (0.10%, and 2.0% of f) and the pair drains (0.09%). F1, F2 and the output nets barely count.
- The shares overlap. Their sum is 0.93%, against 0.65% for all of them together.

## What still separates the drawn amplifier from its schematic

The figures in this section are those of the layout before the well follower (next section).

- Frequency. The extracted f is 2.8% low at tt, 2.5% at ss and 3.2% at ff. Most of it is the wiring on the amplifier's inputs, which the schematic lacks: about 6 fF on each pair gate, 5.1 fF on INNI, 1.2 fF on INN and 2.6 fF on INP, and VACT carries INN, INNI and one gate (with that wiring removed from the first sizing's extraction, f at tt, code 32 is 0.97191 MHz). The trim was then centred on the amplifier's schematic, so the drawn amplifier moved every best code down by about three, and the string was re-centred on the fully extracted core (note "Trim step and centre").
- Lock. See the section above and the next one.
- Current. The extracted current is 0.28 uA above the schematic's at tt, code 32, 0.21 uA at ss and 0.38 uA at ff (0.32, 0.23 and 0.44 uA with the wiring of the phase lines alone, at the schematic's frequency). The phase lines still carry 23 to 36 fF each. The 0.2 uA that was aimed at needs about 100 fF of switched charge, which means phase trunks much shorter than the 55 to 85 um that now run from the logic rows at the top to the fold and cascode rows.

ota_stability held at 79.2, 77.1 and 78.9 degrees at tt, ss and ff (extracted, `signoff run signoff/odeum_ota.toml`), and the C_I fault dropped it to 51.5 degrees. The pd bench at ff with the extracted amplifier (`signoff sim signoff/odeum_wake.toml pd --corner ff --samples 0`) read 6.42 nA against 50 nA, so the wider logic PMOS at L 0.35 cost no power-down current.

## Earlier attempts in the loop

| Drawn amplifier | lock_pct at code 32, tt / ss / ff | Worst of codes 0 and 63 | Runs |
|---|---|---|---|
| first cut, input chopper overlapping | -0.071 / -0.186 / not run | +0.597% (ss, code 63) | osc at tt and ss, extracted |
| break-before-make input chopper, phase pull-ups three times the minimum | +0.796 / +0.061 / +0.930 | +1.274% (ff, code 0) | ext2_tt, ext2_ss, ext2_ff |
| phase gates sized for their lines | +1.300 / +1.502 / +1.230 | +1.834% (ss, code 0) | table above |

These runs simulated the drawn amplifier with the ramp cell and the comparators extracted, as the macro's configuration now does. The lock rows failed with the last of them at every corner, mostly from TAIL's charge, which the next section takes off.

## Lock on the fully extracted core

The macro's configuration (signoff/odeum_wake.toml) now simulates the drawn amplifier with the ramp cell and the comparators, and the lock rows failed there at every corner. We took TAIL's charge off at its cause and recorded each attempt below.

### What scales with the tail current

Each run below is the deck of run base_ss at code 0, the worst point (+1.792% here), with the extracted amplifier edited in a copy. "Well on WELL" ties the pair's body to a node driven by a replica pair (next section) and moves TAIL's wiring to VSS onto that node.

| Change to the extracted amplifier (ss, code 0) | Lock | Run |
|---|---|---|
| none | +1.792% | ss0_none |
| a third tail unit (0.3 uA) | +1.511% | ss0_tail3 |
| well on WELL | +1.419% | ss0_well |
| well on WELL, TAIL's coupling to X1 and X2 on WELL too | +1.252% | ss0_wellx |
| as above, with a third tail unit | +1.150% | ss0_wellx_tail3 |
| as above, the three tail units under one cascode | +1.103% | ss0_1cas |
| every analog wiring capacitor removed, well on WELL, three tail units | +0.868% | ss0_floor |
| as above, the phase lines' wiring removed too | +0.843% | ss0_floor_nophase |

- With TAIL's wiring in place, 1.5 times the tail current takes 0.28% off. With that wiring on WELL it takes only 0.10% off. Both pairs fit a + b / I_tail with a = 0.95%, close to the schematic's +0.945% at ss, code 0 in the table above. That part is not TAIL's charge, so more tail current cannot remove it.
- TAIL's wiring and the pair's well, once on WELL, cost nothing we could measure. Moving WELL's coupling to A1 and X1 onto VSS changed the lock by 0.005% (run a3ss0_wellq).

### Input chopper timing

The runs below edit the extraction of attempt 1 (table at the end), ss, code 0.

| Change (attempt 1, ss, code 0) | Lock | Supply current | Run |
|---|---|---|---|
| none | +1.236% | 4.145 uA | a1_ss_c0 |
| 10 fF more on CIA and on CIB | +1.323% | 4.176 uA | a1ss0_cia10 |
| 10 fF more on CA and on CB | +1.229% | 4.179 uA | a1ss0_ca10 |
| wiring of CIA and CIB removed | +0.961% | 4.049 uA | a1ss0_nocia |
| PMOS of the CIA and CIB latch twice as wide | +1.170% | 4.207 uA | a1ss0_wide |
| PMOS of every phase NOR twice as wide | +1.239% | 4.236 uA | a1ss0_wide2 |
| a fourth tail unit | +1.146% | 4.262 uA | a1ss0_tail4 |

- The lock follows the edges of the input chopper and not those of the drain chopper. CIA and CIB each carry about 24 fF of wiring (6 fF of it to VSS and 3.8 fF between them), which holds the last edge of the break-before-make swap back. Removing it lowers the lock by 0.28%.
- A faster CIA and CIB latch buys part of this. Faster CAB and CBB stages buy nothing, since CA and CB then move as well.
- A late swap costs a fraction of the period whatever the tail current, which fits the a above. Whether the schematic's own +0.84% (run ss0_floor_nophase) is the same timing term was not run.

### Well follower

The pair's n-well is no longer on TAIL. It sits on WELL, the common source of a replica pair (MR1 on G1 and MR2 on G2, 0.42/0.5 each, drains on VSS) fed by MRS (1/4, 50 nA, a sixth of the tail). WELL follows the lower gate as TAIL does, about 14 mV below it at tt (computed) because the replica runs at two thirds of the pair's current density. The pair's body thus stays at its source, so no headroom is lost at ss, code 63, and whatever lies between TAIL and WELL carries no charge. The charge of WELL's own load goes from MRS to VSS and never through the pair.

- The replica units take the places of the dummies at the ends of the ABBA row.
- WELL's track runs right under TAIL's in both channels, between TAIL and A1 or X1.
- The pair's well reaches up from the pair under TAIL's tracks and trunk to 1.3 um from the upper well, so their capacitance lands on WELL and not on the substrate. WELL then carries 18.7 fF of extracted wiring, which MRS charges with about 14 nA at the ramp's slope at tt (computed).
- Three tail units give 0.3 uA in place of 0.2 uA, which divides what is left of TAIL's charge by 1.5. Together with the replica they cost 0.25 uA at tt (osc, code 32, attempt 1).
- One tail cascode of W 0.42 replaces the two, which takes a drain off TAIL. Its neighbour's place is kept empty so that the rows below stay where they were.
- The PMOS of the CIA and CIB latch are W 5 in place of 3.78, as tall as the row's tallest device, so the row keeps its height.

TAIL now carries 3.61 fF of extracted wiring, 1.47 fF of it to WELL. The 2.14 fF to fixed nodes (0.51 to X1, 0.45 to VSS, 0.33 to X2, 0.26 to TAILC, 0.26 to UB1 and UB2, 0.15 to VDD) compare with 7.3 fF before. On attempt 4, moving TAIL's coupling to X1 and X2 onto WELL reads +1.042% at ss, code 0, against +1.106% (run a4ss0_tailx). Putting TAIL below X1 and X2 in the pair's channel (a variant of attempt 4, extracted only) did not reduce it, so most of it lies between the strips of the pair's own units.

### Attempts

Each figure is from `signoff sim signoff/odeum_wake.toml osc --corner C --at code=N --samples 0` with all three drawn cells extracted, run from a copy of the worktree at the attempt (runs ATTEMPT_osc_C_cN). The first row is the layout of the sections above (runs base_tt, base_ss, base_ff, and ss0_none for ss at code 0).

| Attempt | Change | Lock at tt, codes 0 / 32 / 63 | Lock at ss, codes 0 / 32 / 63 | Lock at ff, codes 0 / 32 / 63 |
|---|---|---|---|---|
| before | pair's well on TAIL, two tail units | not run / +1.298 / not run | +1.792 / +1.491 / not run | not run / +1.230 / not run |
| 1 | well follower with WELL's track beside TAIL, third tail unit | not run / +0.860 / not run | +1.236 / +1.054 / not run | not run / +0.734 / not run |
| 2 | as 1, one tail cascode, MRS moved beside it | not run / +0.999 / not run | +1.461 / +1.190 / not run | not run |
| 3 | as 1, one tail cascode with its place kept, CIA and CIB latch PMOS at W 5 | +0.983 / +0.819 / +0.808 | +1.167 / +0.993 / +0.943 | +0.910 / +0.699 / +0.673 |
| 4 | as 3, pair's well under TAIL's tracks and trunk | +0.918 / +0.762 / +0.763 | +1.106 / +0.940 / +0.902 | +0.840 / +0.635 / +0.622 |
| 5 | as 4, phase trunks placed by edge direction (CA, CIA, CBB, then CB, CIB, CAB) | not run / +0.840 / not run | +1.201 / +0.992 / not run | not run |

| Attempt | f at code 32, tt / ss / ff (MHz) | Supply current at tt, code 32 |
|---|---|---|
| before | 0.95085 / 0.76853 / 1.21198 | 5.234 uA |
| 1 | 0.95221 / 0.76989 / 1.2139 | 5.480 uA |
| 2 | 0.95153 / 0.76925 / not run | 5.471 uA |
| 3 | 0.9526 / 0.77034 / 1.2144 | 5.507 uA |
| 4 | 0.95278 / 0.7705 / 1.2147 | 5.507 uA |
| 5 | 0.95189 / 0.77001 / not run | 5.467 uA |

- Attempt 1 halves TAIL's wiring to fixed nodes (7.3 to 3.4 fF) and takes 0.44 to 0.56% off the lock.
- Attempt 2 failed. Moving MRS shifted the lower rows by the width of a device, and the phase lines found other paths: CAB to CIB went from 0.16 to 5.6 fF, CBB to CIA from 2.4 to 6.3 fF, and CIA and CIB gained 2.7 and 4.5 fF. The input chopper's last edge came later and the lock rose by 0.14 to 0.23% over attempt 1, although TAIL carried less.
- Attempt 3 keeps the rows in place and gains 0.04 to 0.07% over attempt 1.
- Attempt 4 is the layout now drawn. It holds every lock figure within 1% but ss at code 0 (+1.106%), the code that trims ss.
- Attempt 5 failed. With the phase trunks grouped by edge direction, the couplings of CIA and CIB to lines that switch the other way fell from about 9.5 to 2.5 fF, but those to CA and CBB, which switch the same way, rose to 4.1 and 4.0 fF on CIA and that to CB to 6.0 fF on CIB. The lock rose by 0.05 to 0.10% over attempt 4, so the order of the latch's edges matters more than the Miller charge between opposite lines. The layout went back to attempt 4.
- A variant of attempt 4 with TAIL below X1, X2 and WELL in the pair's channel was only extracted. TAIL then lay beside the replica's VSS track, and its wiring to fixed nodes rose from 2.14 to 2.35 fF, so it was not run in the loop.

On attempt 4 the whole macro draws 5.635 uA at tt in the wake bench against 6 uA (run final_wake_tt, READY at 15.95 us), where the layout before drew 5.362 uA (run head_wake_tt), and 6.88 nA in power-down at ff against 50 nA (run final_pd_ff). ota_stability reads 76.2, 74.4 and 75.8 degrees at tt, ss and ff on the extracted cell (`signoff run signoff/odeum_ota.toml -j 1`, run final_ota_signoff), against 79.2, 77.1 and 78.9 before, and the C_I fault still drops it to 48.1 degrees at ff. DRC and LVS pass.

The amplifier's schematic of attempt 4 in the same loop (a copy of the macro's configuration without the amplifier's layout key, ramp cell and comparators extracted) reads +0.506% at tt, code 32 (0.97781 MHz, 5.222 uA), +0.669% at ss, code 32 (0.78867 MHz) and +0.760% at ss, code 0 (1.0459 MHz), against +0.590, +0.831 and +0.945% for the schematic before (runs final_sch_osc_tt_c32, final_sch_osc_ss_c32, final_sch_osc_ss_c0). The well follower and the third tail unit bring the schematic's ss balance down by 0.16 to 0.19%.

### Where the lock stands

The lock rows still miss at ss, code 0, by 0.11% (+1.106%). The schematic reads +0.760% there, so the wiring still adds 0.35%. Each change below, made to the extraction of attempt 4 at ss, code 0, takes part of it off:

| Change (attempt 4, ss, code 0) | Lock | Run |
|---|---|---|
| none | +1.106% | a4_osc_ss_c0 |
| TAIL's coupling to X1 and X2 moved onto WELL | +1.042% | a4ss0_tailx |
| wiring of CIA and CIB to VSS and VDD removed | +1.035% | a4ss0_ciasup |
| coupling of CIA and CIB to phase lines whose edges go the other way removed | +1.033% | a4ss0_noxcia |
| PMOS of the CIA and CIB latch twice as wide again (W 10) | +1.084% | a4ss0_wide |

- CIA and CIB are the larger lever. Their metal4 trunks lie between CB and CBB, whose edges go the other way at each swap, and each line reaches about 24 fF. Regrouping the trunks alone made the lock worse (attempt 5), because the latch's edges then moved with their new neighbours. The next steps are a shorter path for CIA and CIB (a latch near the input chopper, which needs a well of its own there) and the pair's strips drawn so that TAIL's strips do not run beside X1 and X2. More tail current would cost 0.2 uA for each 0.1 uA and removes only the part that scales with it.

The drawn cell is signed off on its own row in signoff/odeum_ota.toml.
