# odeum-wake

odeum-wake is a 1.000 MHz RC relaxation oscillator hard macro on SKY130 with voltage-averaging feedback. It draws under 6 uA and wakes from power-down to a clean clock with a ready flag, as the always-on timebase and wake-up clock of a microcontroller. It is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and runs from 1.62 to 1.98 V over -40 to 85 C.

A beta-multiplier current flows down a trimmed res_high_po string, and matched copies charge two MIM ramp capacitors in turn. A three-current-mirror OTA integrates the difference between the active ramp and the string voltage V_R on C_I, and its output V_TH is the threshold of the two ramp comparators. In lock the mean of the active ramp equals V_R, so the half period is T_H = 2 R_T C / k and f = k / (4 R_T C): the comparator delay and offset drop out. A cycle-counting sequencer turns the raw clock into CLK_OUT and READY.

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

RESULTS_TABLE

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD | supply | 1.62 to 1.98 V, analog core and sequencer |
| VSS | ground | common |
| EN | input | high runs the oscillator, low powers the core down after the current clock pulse |
| T0..T5 | input | static trim code, T5 the most significant bit, a higher code gives a lower f |
| CLK_OUT | output | 1 MHz clock, low while READY is low, whole pulses only |
| READY | output | high on the 13th CLK_RAW rising edge after BIAS_OK, low again with the gate |

## Use

Two commands do all the set-up on a fresh machine of this kind (they install the Debian packages they need; the EDA tools, the PDK under PDK_ROOT and `signoff` come with the machine):

    make osc     # the oscillator at typical: frequency, lock and current, and build/osc_typical.png
    make test    # builds every netlist and the sequencer, then runs the tests

`make signoff` runs the project's sign-off, `signoff run signoff/odeum_wake.toml`, which the project needs as a tool. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that what failed is on the pending list, `signoff/pending`, with its reason. CI (`.ci/run`) builds everything from source, runs the tests and the whole sign-off, and prints the pending list.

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
