# Loop amplifier layout: split feed sources

The amplifier is drawn in eight rows by layout/odeum_ota.tcl. The filter resistor sits on top, over the PMOS well that holds the filter capacitors with the PMOS logic, the output mirror and the tail with the feed sources. Below these come the input pair in its own well on TAIL, the choppers with the fold cascodes, the NMOS cascodes with their swap switches, and the NMOS mirror units with the NMOS logic. C_I is one MIM under the rows. The pair is an ABBA row with a dummy at each end, and the bottom units of the NMOS mirrors and of the PMOS output mirror are split in two halves of their width, so that each swapped pair is interdigitated as ABBA.

## Gain lost with split feed sources

The feed sources MB1 and MB2 were first split in the same way, into two units of W 0.5 and L 4 each.

- Effect: ota_ac at tt on the schematic read a0_db 41.3 and a0_op_db 55.5, against 46.5 and 63.0 with the feed sources left whole (both with the mirror units split). The phase margin barely moved (81.2 against 80.2 degrees). The deck that `signoff sim` writes was run once with each netlist.
- Cause: at W 0.5 the PMOS model gives a different current per width than at W 1, so the split feed delivers more current into the fold. That lowers the output resistance of the mirrors and the gain with it. The mirror units split from W 2 to W 1 (NMOS) and from W 4 to W 2 (PMOS) cost under 1 dB.
- Fix: MB1 and MB2 stay single W 1 units, placed side by side between the supply switch and their swap switches. Their mismatch is still chopped at PH. An interdigitated feed would need units whose width keeps the model's current per width, which the schematic does not have.
