# mirror_unbalance

Recorded by `make mirror-unbalance` (scripts/record_run.tcl), schematic netlists, corner tt.

The PMOS output mirror unit XMP6 of the loop amplifier is drawn 2% wider (W 4.08 in place of 4) and the osc bench is run against the nominal netlist.

| Netlist | freq_mhz |
|---|---|
| nominal | 0.97303 |
| XMP6 2% wide | 0.97296 |

Frequency shift: -0.007%. An unchopped output mirror would move f by half its error, 1.0%; the mirror units swap at every ramp phase, so the design expects a shift well under 0.2%.
