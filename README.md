# odeum-wake

odeum-wake is a 1.000 MHz RC relaxation oscillator hard macro on SKY130 with voltage-averaging feedback. It draws under 6 uA and wakes from power-down to a clean clock with a ready flag, as the always-on timebase and wake-up clock of a microcontroller. It is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and runs from 1.62 to 1.98 V over -40 to 85 C.

A beta-multiplier current flows down a trimmed res_high_po string, and matched copies charge two MIM ramp capacitors in turn. A three-current-mirror OTA integrates the difference between the active ramp and the string voltage V_R on C_I, and its output V_TH is the threshold of the two ramp comparators. In lock the mean of the active ramp equals V_R, so the half period is T_H = 2 R_T C / k and f = k / (4 R_T C): the comparator delay and offset drop out. A cycle-counting sequencer turns the raw clock into CLK_OUT and READY.

The loop amplifier works large-signal on the sawtooth, so its offset and the imbalance of its mirrors would move f directly. Its input pair is chopped at the ramp phase and the two units of each mirror swap under their cascodes, so both errors change sign with the ramp. Nothing with a delay sits inside the chopper, because a delay there would add straight into the period (the note "A chopper at the ramp phase puts the amplifier delay into the period").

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

The comparator and the ramp cell are drawn in Magic and signed off on their own extracted netlists. The macro's configuration, `signoff/odeum_wake.toml`, simulates the extracted ramp cell and the schematics of the other cells (xschem leaf cells with junction areas and wire-load estimates, the hand-written core and the synthesised sequencer on sky130_fd_sc_hd transistors). The comparator's extracted view is not in it yet, because it moves the lock past its row (note "The extracted comparator moves the lock"). The loop amplifier is not drawn. Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 85 C, res and cap low).

The figures below come from `signoff sim` runs of this revision, one bench at a time, named in the last column. Every other row of the specification is judged by `signoff run` in CI, which prints each row's figures and writes them to `build/signoff/odeum_wake/spec/table.md`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Frequency at middle code 32 | 0.70 to 1.45 MHz (tt 0.90 to 1.10) | 0.9720 MHz | 0.7850 MHz | 1.2408 MHz | osc, ramp extracted |
| Lock, mean of the active ramp against V_R, code 32 | +/-1% | +0.34% | +0.36% | +0.44% | osc, ramp extracted |
| Frequency at the best trim code, 27 C, 1.8 V | 0.995 to 1.005 MHz | 0.9999 (code 29) | 0.9975 (code 4) | 1.0007 (code 58) | trim, ramp extracted |
| Untrimmed spread, sigma/mean of 30 samples | 1% | 0.65% | | | osc on 30 samples, ramp extracted |
| Core current at code 32 | | 4.34 uA | 3.06 uA | 6.08 uA | osc, ramp extracted |
| BIAS_OK on 30 mismatch samples, latest | 5 us | 3.65 us | | | bias_start on 30 samples, schematic |
| Comparator delay, worse of the lowest and highest V_TH | 100 ns | 69.0 ns | 97.9 ns | 50.5 ns | comp, extracted |
| Ramp linearity, worse of VA and VB | +/-1% | +0.19% | +0.55% | +0.15% | ramp, extracted |

The `signoff run` of the clean-clone `.ci/run` of this revision judged the other rows as follows (worst of the corners, ramp cell extracted): drift -3.04 to +2.62% against +/-4%, running current 4.47 uA at tt against 6 uA, power-down current 6.3 nA at ff against 50 nA, enable to ready 11.1 to 19.1 us against 25 us, first cycle after ready within 0.056%, step overshoot 0.012% and ringing 0.015% of the step, phase margin 76.2 to 77.1 deg, bias start-up 1.57 to 4.01 us, and the sequencer bench without failures.

The core current with the extracted ramp cell is 0.25 uA above the first circuit's 4.10 uA at tt (osc), which has not been traced yet. Stretch rows, drift and jitter, stand as unmet in `signoff/pending` with the first circuit's figures. The runs outside CI (the crossings of the specification's ranges, wake at codes 0 and 63 and on mismatch samples, and the trim search on mismatch samples) have make targets (`crossings`, `wake-codes`, `wake-samples`, `trim-samples`) but were not run on this revision. The first circuit's design-review runs are in `doc/runs`.

![Ramps, V_TH, V_R and CLK_RAW at tt, middle code, from make osc (schematic)](doc/img/osc_typical.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD | supply | 1.62 to 1.98 V, analog core and sequencer |
| VSS | ground | common |
| EN | input | high runs the oscillator, low powers the core down after the current clock pulse |
| T0..T5 | input | static trim code, T5 the most significant bit, a higher code gives a lower f |
| CLK_OUT | output | 1 MHz clock, low while READY is low, whole pulses only |
| READY | output | high on the 13th CLK_RAW rising edge after BIAS_OK, low again with the gate |

## Cells

| Cell | Ports | Current at tt |
|---|---|---|
| odeum_bias | VDD VSS EN PBIAS PCAS NBIAS NCAS BIAS_OK | 0.83 uA |
| odeum_trim | TOP VSS T0..T5 VR VDD | none static |
| odeum_ramp | VDD VSS EN PBIAS PCAS PH PHB IR VA VB VACT | 2.06 uA with the string, drawn (6696 um2) |
| odeum_ota | INP INN OUT VDD VSS EN BIAS_OK PBIAS PCAS NBIAS NCAS PH PHB | 0.43 uA |
| odeum_comp (two) | INP INN OUT VDD VSS EN PBIAS | 0.33 uA each, drawn (691 um2) |
| odeum_latch | S R EN BIAS_OK PH PHB CLK VDD VSS | 0.14 uA |
| odeum_seq | CLK_RAW EN BIAS_OK READY CLK_OUT EN_CORE VDDD VSS | 0.12 uA |

The trim cell has a VDD port for the inverters of its tap-select tree. The loop amplifier takes PH and PHB for its chopper, and BIAS_OK in place of a separate preset: while BIAS_OK is low it is a follower and presets V_TH to V_R. Currents are from the block-currents run and the wake bench at tt, on the schematic netlists.

![Comparator layout, 28.8 x 24.0 um](doc/img/odeum_comp.png)
![Ramp cell layout](doc/img/odeum_ramp.png)

## Use

Two commands do all the set-up on a fresh machine of this kind (they install the Debian packages they need; the EDA tools, the PDK under PDK_ROOT and `signoff` come with the machine):

    make osc     # the oscillator at typical: frequency, lock and current, and build/osc_typical.png
    make test    # builds every netlist and the sequencer, then runs the tests

`make signoff` runs the project's sign-off, `signoff run signoff/odeum_wake.toml`, which the project needs as a tool. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that what failed is on the pending list, `signoff/pending`, with its reason. CI (`.ci/run`) builds everything from source (netlists, the sequencer and the layouts), runs the tests and `make osc`, runs the whole sign-off on each configuration in `signoff/` (odeum_wake, odeum_comp, odeum_ramp, odeum_ota), and prints the pending list, the CPU time of the ngspice runs by bench, its wall time and its CPU time.

The osc, drift and step transients start near lock (note "CI time"), which cut each osc run from 40 us to 22 us of simulated time with no figure moving by a tenth of its margin. The spread row (30 osc runs), the drift row (24 transients) and the step bench (124 us at each corner) still take most of the CPU. The last `.ci/run` on a clean clone of this revision took 2270 s of wall time on 8 cores and 16928 s of CPU time (282 core-minutes), which is above the 150 core-minutes aimed at, so a 2-core machine would need about 140 minutes. Of the 12223 s that ngspice spent in analysis, the osc bench took 4620 s (33 runs with the spread samples), step 1697 s (3), wake 1675 s (3), drift 1537 s (12 runs of two transients), trim 1000 s (8), bias_start 898 s (33 with its samples), pd 470 s, jitter 203 s and the drawn cells' benches 30 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells (bias, trim, ramp, loop amplifier, comparator, latch) |
| layout | one Magic script for each drawn cell (comparator, ramp cell); make writes the layouts into build/layout |
| spice | odeum_core and odeum_wake, hand-written above the leaves |
| rtl, tb | the sequencer in SystemVerilog and its self-checking testbench |
| scripts | Tcl: schematic generators, synthesis, the sequencer's SPICE netlist, the main job |
| benches | ngspice decks and Tcl command benches of the sign-off rows, block benches in benches/blocks (configuration odeum_blocks.toml), runs outside CI in benches/runs |
| lib, tests | measurement code (trim search, cycle analysis, jitter estimate, figure reading) and its tcltest tests |
| signoff | the sign-off configurations (the macro and each drawn cell), the locked limits and the pending list |
| doc | the design review table, design notes, recorded runs and the layout pictures in doc/img |
