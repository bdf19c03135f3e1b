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

The figures below come from one `signoff run signoff/odeum_wake.toml` of this revision, on the schematic netlists (xschem leaf cells with junction areas and wire-load estimates, the hand-written core and the synthesised sequencer on sky130_fd_sc_hd transistors). No cell is drawn yet, so nothing here is extracted. Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 85 C, res and cap low).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Frequency at middle code 32 | 0.70 to 1.45 MHz (tt 0.90 to 1.10) | 0.973 MHz | 0.782 MHz | 1.251 MHz | osc |
| Lock, mean of the active ramp against V_R | +/-1% | +0.76% | +0.86% | +0.81% | osc |
| Frequency at the best trim code, 27 C, 1.8 V | 0.995 to 1.005 MHz | 0.9991 (code 29) | 1.0035 (code 1) | 0.9973 (code 61) | trim |
| Untrimmed spread, sigma/mean of 30 samples | 1% | 0.48% | | | osc |
| Fixed-code drift, 1.62 to 1.98 V, -40 to 85 C | +/-4% | -2.86 to +2.50% | -2.80 to +2.51% | -2.88 to +2.43% | drift |
| Running current, sequencer included | 6 uA | 4.23 uA | (2.98 uA) | (5.98 uA) | wake |
| Power-down current, analog macro | 50 nA | | | 5.4 nA | pd |
| Enable to ready | 25 us | 13.7 us | 18.0 us | 10.4 us | wake |
| First cycle after ready against settled | +/-1% | +0.09% | +0.08% | +0.12% | wake |
| Overshoot after a four-code step, worst of up and down | 10% of the step | 0.02% | 0.07% | 0.01% | step |
| Ringing over cycles 30 to 40 after the step | 2% of the step | 0.02% | 0.07% | 0.03% | step |
| Loop amplifier phase margin | 60 deg | 77.1 deg | 76.2 deg | 76.6 deg | ota_ac |
| Bias start-up, EN step or 100 us supply ramp | 5 us | 2.48 us | 3.93 us | 1.53 us | bias_start |
| Sequencer bench failures | 0 | 0 | | | seq_tb |
| Stretch: drift within +/-1.5% | +/-1.5% | missed, -2.88 to +2.51% over all corners | | | drift |
| Stretch: period jitter, estimate from .noise | 0.1% rms | 0.167% | 0.173% | 0.153% | jitter |

Figures in parentheses are not rows at that corner. The drift is set by the res_high_po string alone (+470 ppm/K), so the stretch row needs another first-order term. The jitter estimate counts the flicker noise of the shared bias at full weight, which the loop partly tracks, so it is an upper estimate. The real-number model, the sequencer's place and route and the layouts are not built yet; their rows stand in `signoff/pending`.

Runs outside CI, recorded in `doc/runs` by the make targets of the same names: `mirror-unbalance` (one PMOS output mirror unit 2% wide moves f by -0.007%), `ota-dc` (gain with the output at 0.2 V at ss), `wake-supply-ramp` (power-up with EN tied high), `wake-en-fall` (EN falling in a CLK_OUT high phase) and `block-currents` (each cell's current at tt).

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
| odeum_ramp | VDD VSS EN PBIAS PCAS PH PHB IR VA VB VACT | 2.06 uA with the string |
| odeum_ota | INP INN OUT VDD VSS EN BIAS_OK PBIAS PCAS NBIAS NCAS PH PHB | 0.43 uA |
| odeum_comp (two) | INP INN OUT VDD VSS EN PBIAS | 0.33 uA each |
| odeum_latch | S R EN BIAS_OK PH PHB CLK VDD VSS | 0.14 uA |
| odeum_seq | CLK_RAW EN BIAS_OK READY CLK_OUT EN_CORE VDDD VSS | 0.12 uA |

The trim cell has a VDD port for the inverters of its tap-select tree. The loop amplifier takes PH and PHB for its chopper, and BIAS_OK in place of a separate preset: while BIAS_OK is low it is a follower and presets V_TH to V_R. Currents are from the block-currents run and the wake bench at tt, on the schematic netlists.

## Use

Two commands do all the set-up on a fresh machine of this kind (they install the Debian packages they need; the EDA tools, the PDK under PDK_ROOT and `signoff` come with the machine):

    make osc     # the oscillator at typical: frequency, lock and current, and build/osc_typical.png
    make test    # builds every netlist and the sequencer, then runs the tests

`make signoff` runs the project's sign-off, `signoff run signoff/odeum_wake.toml`, which the project needs as a tool. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that what failed is on the pending list, `signoff/pending`, with its reason. CI (`.ci/run`) builds everything from source, runs the tests and the whole sign-off, and prints the pending list. The last `.ci/run` on a clean clone took 43 minutes of wall time on 8 cores (2555 s, with two design-review runs sharing the machine), above the 30 minutes aimed at. The drift row (24 transients), the 30 mismatch samples of the spread row and the 140 us step transient at ff take most of it.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells (bias, trim, ramp, loop amplifier, comparator, latch) |
| spice | odeum_core and odeum_wake, hand-written above the leaves |
| rtl, tb | the sequencer in SystemVerilog and its self-checking testbench |
| scripts | Tcl: schematic generators, synthesis, the sequencer's SPICE netlist, the main job |
| benches | ngspice decks and Tcl command benches of the sign-off rows, block benches in benches/blocks |
| lib, tests | measurement code (trim search, cycle analysis, jitter estimate, figure reading) and its tcltest tests |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review table, design notes and recorded runs |
