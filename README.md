# odeum-wake

odeum-wake is a 1.000 MHz RC relaxation oscillator hard macro on SKY130 with voltage-averaging feedback. It draws under 6 uA and wakes from power-down to a clean clock with a ready flag, as the always-on timebase and wake-up clock of a microcontroller. It is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and runs from 1.62 to 1.98 V over -40 to 85 C.

A beta-multiplier current flows down a trimmed res_high_po string, and matched copies charge two MIM ramp capacitors in turn. A three-current-mirror OTA integrates the difference between the active ramp and the string voltage V_R on C_I, and its output V_TH is the threshold of the two ramp comparators. In lock the mean of the active ramp equals V_R, so the half period is T_H = 2 R_T C / k and f = k / (4 R_T C): the comparator delay and offset drop out. A cycle-counting sequencer turns the raw clock into CLK_OUT and READY.

The loop amplifier works large-signal on the sawtooth, so its offset and the imbalance of its mirrors would move f directly. Its input pair is chopped at the ramp phase through a break-before-make switch, its drains are chopped onto the sources of two fed fold cascodes that hold one potential across the swap, and the two units of each mirror swap under their cascodes, so offset and imbalance change sign with the ramp and no charge is left to cancel. Nothing with a delay sits inside the chopper, because a delay there would add straight into the period (the note "A chopper at the ramp phase puts the amplifier delay into the period").

```
 EN ──► sequencer ──EN_CORE──► bias ──I──► trim string ◄── T0..T5
         ▲   ▲                  │ BIAS_OK     │ V_R
         │   └──────────────────┘             ▼
         │                      │      loop amplifier ──V_TH──► comparator A ──S──┐
         │                      │          ▲ VACT     C_I   └──► comparator B ──R──┤
         │                      └──k I──► ramp cell (C_A, C_B, steering, reset, select)   ▼
         └──────────────── CLK_RAW ◄───────────── PH ◄──────────────────────── NOR latch
                sequencer ──► CLK_OUT, READY
```

## Results

The loop amplifier, the comparator and the ramp cell are drawn in Magic and signed off on their own extracted netlists. The macro's configuration, `signoff/odeum_wake.toml`, simulates all three extracted (the fully extracted core) and the schematics of the other cells (xschem leaf cells with junction areas, the hand-written core with wire-load estimates between cells, and the synthesised sequencer on sky130_fd_sc_hd transistors). The amplifier's tail charge, which moved the lock past its rows once the amplifier was drawn, is taken off by a replica-driven well under the pair and a third tail unit (note "Loop amplifier layout"). The lock still misses its row at ss, code 0 (listed in `signoff/pending`). Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 85 C, res and cap low).

Every figure below comes from the `signoff run` of the clean-clone `.ci/run` of revision 4990792, on the fully extracted core (amplifier, comparators and ramp cell extracted, the other cells on their schematics). The drawn cells' own rows judge their extracted netlists in their own configurations.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Frequency at middle code 32 (function) | 0.70 to 1.45 MHz (tt 0.90 to 1.10) | 0.9796 MHz | 0.7921 MHz | 1.2490 MHz |
| Lock at code 32, mean of VACT against V_R (lock) | +/-1% | +0.77% | +0.95% | +0.64% |
| Lock at codes 0 and 63 (own row lock_codes) | +/-1% | +0.96%, +0.76% | +1.16% (missed), +0.91% | +0.88%, +0.62% |
| Frequency at the best trim code, 27 C, 1.8 V (freq_trimmed) | 0.995 to 1.005 MHz | 0.9973 MHz (code 30) | 1.0006 MHz (code 3) | 1.0018 MHz (code 60) |
| Untrimmed spread, sigma/mean of 30 samples at tt (spread) | 1% | 0.84% | | |
| Drift against 27 C and 1.8 V at code 32, -40 to 85 C, 1.62 to 1.98 V (drift) | +/-4% | -3.03 to +2.63% | -3.00 to +2.57% | -3.08 to +2.69% |
| Running current after ready at code 32, 20 fF on CLK_OUT and 10 fF on READY (run_current) | 6 uA | 5.67 uA | | |
| Core current at code 32 (osc) | | 5.54 uA | 3.92 uA | 7.94 uA |
| CLK_RAW duty at code 32 (osc) | | 50.1% | 50.2% | 50.1% |
| Power-down current (pd_current) | 50 nA | | | 6.7 nA |
| Enable to ready at code 32 (wake_time) | 25 us | 15.66 us | 20.17 us | 12.18 us |
| First cycle after ready against settled at code 32 (wake_freq) | +/-1% | +0.001% | +0.007% | +0.007% |
| Overshoot after a four-code step (step_overshoot) | 10% | 0.043% | 0.104% | 0.059% |
| Ringing, cycles 30 to 40 after the step (step_ringing) | 2% | 0.072% | 0.12% | 0.066% |
| Amplifier phase margin (ota_stability, odeum_ota extracted) | 60 deg | 76.2 deg | 74.4 deg | 75.8 deg |
| Bias start-up (bias_startup) | 5 us | 2.59 us | 4.03 us | 1.57 us |
| BIAS_OK on 30 mismatch samples at tt, latest (own row bias_ok_samples) | 5 us | 3.64 us | | |
| Sequencer bench failures (seq_bench) | 0 | 0 | | |
| Period jitter estimate (jitter, stretch) | 0.1% | 0.158% | 0.175% | 0.146% |
| Comparator delay (comp_function, odeum_comp extracted) | 100 ns | 69.3 ns | 98.2 ns | 50.7 ns |
| Ramp linearity, worse of VA and VB (ramp_function, odeum_ramp extracted) | +/-1% | -0.11% | -0.20% | -0.05% |

In that run `signoff run` ends SIGNOFF PASS on odeum_comp, odeum_ramp and odeum_ota, and SIGNOFF OPEN on odeum_wake, whose open items are all in `signoff/pending`. The lock at ss, code 0 is the one row of the specification's corners that the fully extracted core misses (+1.155% against 1%). ss trims at code 3, and the lock at every other corner and code lies within +0.62 to +0.96%. Five attempts on the drawn amplifier took this point from +1.79% (note "Loop amplifier layout"), and the rest does not scale with the tail current.

The untrimmed spread reads 0.84% against 1% (0.65% while the comparators and the amplifier were simulated on their schematics). Over the same 30 samples the lock figure spreads from -0.26 to +2.58% the CLK_RAW duty from 43.6 to 53.3% and the VA and VB peaks differ by up to 24.6% (`make spread-samples`), so the amplifier's balance under mismatch and the comparators' offsets are the next terms to budget. The core draws 7.9 uA at ff; the current row holds at typical only.

The wake rows come from the wake bench at code 32, where ss runs at 0.79 MHz and ff at 1.25 MHz, so its 13 counted cycles take longer at ss and less time at ff than on a trimmed part. At each corner's trimmed code (`make wake-trimmed`, fully extracted core) enable to ready takes 15.46 us at tt (code 30), 17.13 us at ss (code 3) and 14.69 us at ff (code 60), with the first cycle within +0.007% of the settled frequency, and the macro draws 5.70 uA at tt.

lock_pct is the mean of VACT against the mean of V_R, the amplifier's balance at its own pins. It follows f from code to code within 0.15% of f, but f sits 1.1 to 1.5% further below k / (4 R_T C) than it says, mostly because STEER dumps the old peak onto each new ramp (note "What the lock figure measures").

Runs outside CI are recorded in `doc/runs` by their make targets. The header of each record names the cells it simulated extracted. The crossings and wake records below date from before the amplifier's layout key entered the macro's configuration, and ran with the ramp cell and comparators extracted and the string of 0.89% a code.

- `make trim-samples`: every one of 10 mismatch samples reaches 0.995 to 1.005 MHz at ss (codes 2 to 5) and at ff (codes 59 to 61), fully extracted core.
- `make spread-samples`: f, the lock figure, the CLK_RAW duty and the difference of the VA and VB peaks of each of the spread row's 30 samples at tt, fully extracted core. The 30 samples give f sigma/mean 0.838% (sample standard deviation), a lock figure of -0.26 to +2.58% and a CLK_RAW duty of 43.6 to 53.3%, where the nominal run reads +0.77% and 50.1%.
- `make comp-samples`: the comparator bench on 30 samples at ss reads 35.9 to 245.2 ns. Its bias is a bench source and its delay runs from the nominal crossing, so each sample's input offset over the ramp's slope enters the figure; the delay row's margin under mismatch is not shown by it.
- `make wake-trimmed` (fully extracted core): the trim search at 27 C and 1.8 V, then the wake bench at the code it finds, at the corner's own supply and temperature. Its figures are given above with the wake rows.
- `make wake-ss-code63` (fully extracted core): enable to ready takes 24.60 us against 25 us, the least margin of any wake run.
- `make crossings`: at the four crossings of the specification's ranges the trim search at 27 C and 1.8 V finds codes 2, 61, 62 and 1, each within 0.995 to 1.005 MHz, and the lock at the trimmed code lies within +0.37 to +0.90%. Every block bench meets its row.
- `make wake-codes`: at codes 0 and 63 at every corner, enable to ready takes 9.8 to 23.8 us and the first cycle after ready lies within +0.14%.
- `make wake-samples`: all 30 mismatch samples at tt are ready within 12.1 to 16.1 us, with the first cycle within +0.47% (the holding latch and the fold amplifier before its break-before-make chopper, ramp cell extracted).

Stretch rows, drift and jitter, stand as unmet in `signoff/pending`. The first circuit's design-review runs are also in `doc/runs`.

![Ramps, V_TH, V_R and CLK_RAW at tt, middle code, from make osc (fully extracted core)](doc/img/osc_typical.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD | supply | 1.62 to 1.98 V, analog core and sequencer |
| VSS | ground | common |
| EN | input | high runs the oscillator, low powers the core down two CLK_OUT pulses later |
| T0..T5 | input | static trim code, T5 the most significant bit, a higher code gives a lower f |
| CLK_OUT | output | 1 MHz clock, low while READY is low, whole pulses only, 20 fF load in run_current |
| READY | output | high on the 13th CLK_RAW rising edge after BIAS_OK, low again with the gate, 10 fF load in run_current |

EN is synchronised by two flip-flops on CLK_RAW's rising edge, and the gate closes on the falling edge after the second. After EN falls, two more whole CLK_OUT pulses therefore start, wherever EN falls in the cycle, and then READY falls and the core powers down, 1.5 to 2.5 periods after EN. The sequencer bench (seq_bench) checks both on the RTL for 21 falls of EN at random phases. On the macro at tt and code 32 (`make wake-en-fall`, fully extracted core) two pulses follow EN falling in a high and in a low phase of CLK_OUT, and EN_CORE falls 2.29 and 1.78 us after EN.

CLK_OUT and READY charge their loads from VDDD, so the loads count in the running current. run_current is met with 20 fF on CLK_OUT and 10 fF on READY. Each further 100 fF on CLK_OUT draws C V f, about 0.18 uA at 1.8 V and 1 MHz, and 0.30 uA is left under 6 uA at tt and code 30 (`make wake-trimmed`, fully extracted core), so more than about 180 fF in all on CLK_OUT takes the macro past the row.

## Cells

| Cell | Ports | Current at tt |
|---|---|---|
| odeum_bias | VDD VSS EN PBIAS PCAS NBIAS NCAS BIAS_OK | 0.81 uA |
| odeum_trim | TOP VSS T0..T5 VR VDD | none static |
| odeum_ramp | VDD VSS EN PBIAS PCAS PH PHB IR VA VB VACT | 2.31 uA with the string, drawn (6696 um2) |
| odeum_ota | INP INN OUT VDD VSS EN BIAS_OK PBIAS PCAS NBIAS NCAS PH PHB | 1.49 uA, drawn (7658 um2) |
| odeum_comp (two) | INP INN OUT VDD VSS EN PBIAS | 0.36 uA each, drawn (691 um2) |
| odeum_latch | S R EN BIAS_OK PH PHB CLK VDD VSS | 0.20 uA |
| odeum_seq | CLK_RAW EN BIAS_OK READY CLK_OUT EN_CORE VDDD VSS | 0.12 uA |

The trim cell has a VDD port for the inverters of its tap-select tree. The loop amplifier takes PH and PHB for its chopper, and BIAS_OK in place of a separate preset: while BIAS_OK is low it is a follower and presets V_TH to V_R. Currents are from the block-currents run (amplifier, ramp cell and comparators extracted, 5.54 uA for the core) and the wake bench at tt. The amplifier's 1.49 uA includes the charge of its chopper phase lines.

![Loop amplifier layout, 7658 um2](doc/img/odeum_ota.png)
![Comparator layout, 28.8 x 24.0 um](doc/img/odeum_comp.png)
![Ramp cell layout](doc/img/odeum_ramp.png)

## Use

Two commands do all the set-up on a fresh machine of this kind (they install the Debian packages they need; the EDA tools, the PDK under PDK_ROOT and `signoff` come with the machine):

    make osc     # the oscillator at typical: frequency, lock and current, and build/osc_typical.png
    make test    # builds every netlist and the sequencer, then runs the tests

`make signoff` runs the project's sign-off, `signoff run signoff/odeum_wake.toml`, which the project needs as a tool. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that what failed is on the pending list, `signoff/pending`, with its reason. CI (`.ci/run`) builds everything from source (netlists, the sequencer and the layouts), runs the tests and `make osc`, runs the whole sign-off on each configuration in `signoff/` (odeum_wake, odeum_comp, odeum_ramp, odeum_ota), and prints the pending list, the elapsed analysis time of the ngspice runs by bench, its wall time and its CPU time.

The osc, drift, trim and step benches start near lock: a bench switch holds V_TH at 1.82 V_R for the first 2 us. osc, drift and trim take their figures from 11 us, and the step bench steps the code at 14 and 69 us. The transient decks use KLU in place of ngspice's default Sparse 1.3 (the jitter deck excepted, since KLU breaks .noise), osc, drift, step and wake stop once the clock edges that their figures need are in, the step bench takes a 5 ns step limit, and the four configurations run side by side (note "CI time", with the comparisons: no figure moved by a tenth of its margin, except the lock at ff, code 63 of the amplifier before its well follower, which lay 0.0013% outside its limit and moved by 0.0004%).

The clean-clone `.ci/run` of revision a9d8219, on an otherwise idle machine, took 1899 s of wall time on 8 cores and 14061 s of CPU time (234 core-minutes), against 30 minutes and 150 core-minutes, so a 2-core machine would need about two hours. The runs of f6749b6, 84009cf and 90f5826, with the same figures, took 1519 s and 186 core-minutes, 1454 s and 181.5 core-minutes, and 2456 s and 314.5 core-minutes (18872 s of CPU time). Nothing else ran during the last, and each bench's elapsed analysis time was 11 to 89% longer than in the run of a9d8219, so the machine's own speed moves the figure by up to 1.7 times. The budget is not met and is listed in `signoff/pending`. Its figures equal those of the run of 4990792 above, which took 3538 s and 279 core-minutes while 9 to 12 other ngspice runs shared the cores. The earlier clean-clone runs took 1608 s and 188 core-minutes (969226f, amplifier schematic) and 1115 s and 137 core-minutes (4126aa3, comparators and amplifier schematic). ngspice's own analysis time is elapsed time, not CPU time, so it sums to more than the CPU time when runs share the machine. Bench by bench, for the run of a9d8219:

| Bench | Runs | Elapsed analysis time |
|---|---|---|
| osc (corners, codes 0 and 63, 30 spread samples) | 39 | 4207 s |
| drift (two transients a run) | 12 | 2567 s |
| step | 3 | 2183 s |
| wake | 3 | 1928 s |
| bias_start (corners and 30 samples) | 33 | 1249 s |
| trim | 8 | 1005 s |
| pd | 1 | 311 s |
| jitter | 3 | 224 s |
| osc of the main job (`make osc`, tt, code 32) | 1 | 116 s |
| drawn cells' own benches (comp, ramp, ota_ac) | 9 | 115 s |
| ota_ac in the macro's configuration | 3 | 1 s |
| all | | 13907 s |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells (bias, trim, ramp, loop amplifier, comparator, latch) |
| layout | one Magic script for each drawn cell (comparator, ramp cell, loop amplifier) and drawing.tcl, the drawing procedures that they share; make writes the layouts into build/layout |
| spice | odeum_core and odeum_wake, hand-written above the leaves |
| rtl, tb | the sequencer in SystemVerilog and its self-checking testbench |
| scripts | Tcl: schematic generators, synthesis, the sequencer's SPICE netlist, the main job |
| benches | ngspice decks and Tcl command benches of the sign-off rows, block benches in benches/blocks (configuration odeum_blocks.toml), runs outside CI in benches/runs |
| lib, tests | measurement code (trim search, cycle analysis, jitter estimate, figure reading) and its tcltest tests |
| signoff | the sign-off configurations (the macro and each drawn cell), the locked limits and the pending list |
| doc | the design review table, design notes, recorded runs and the layout pictures in doc/img |
