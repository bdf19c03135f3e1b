# mirror_unbalance

Recorded by `make mirror-unbalance` (scripts/record_run.tcl), corner tt, with the ramp and comparator cells extracted and the other cells on their schematics.

The PMOS output mirror unit XMP6 of the loop amplifier (two halves of W 2) is drawn 2% wider (W 2.04 a half) and the osc bench is run against the nominal netlist.

| Netlist | freq_mhz |
|---|---|
| nominal | 0.97828 |
| XMP6 2% wide | 0.97823 |

Frequency shift: -0.005%. An unchopped output mirror would move f by half its error, 1.0%; the mirror units swap at every ramp phase, so the design expects a shift well under 0.2%.
