# Comparator layout

The comparator is drawn in three rows (PMOS on VDD's well, the pair in its own well on TAIL, NMOS), with m2 tracks between the rows, an m1 stub from every pin to its track and m3 columns joining the tracks of nets that span several channels. Three things failed on the way.

## Extracted delay of 150 ns

The first extracted cell took 150 ns from the crossing to the output at tt, against 33 ns for the schematic on the same bench (comp bench, extracted and schematic).

- Cause: every m3 column sat at the right edge of the PMOS row, which is more than twice as wide as the pair and mirror rows. The X and XA tracks therefore ran side by side for about 17 um out to their columns. X carried 18 fF (8 fF of it to XA) and Y 17 fF, and the first stage charges X only with the pair's difference current.
- Fix: each column is placed at its own pins, X has no neighbour track of XA or Y in any channel, and OUT's column is kept away from Y's, because the inverter multiplies that coupling. X now carries 4.5 fF and Y 6.8 fF of wiring. The delay is 61, 86 and 44 ns at tt, ss and ff (comp bench, extracted).

## Layout drawn over an earlier run

- Cause: `load odeum_comp` reads an existing build/layout/odeum_comp.mag, so a second run painted over the first one. Vias that had been taken out of the script stayed in the cell and failed DRC.
- Fix: the script deletes its own outputs before it loads the cell.

## Notches between via pads

- Cause: two via pads of one net sat 0.1 um apart on a tap rail or a track that was narrower than the pads. The notch between them counts as m1 or m2 spacing in both decks.
- Fix: rails and tracks are drawn as high as the via pads.

## Spread with the split mirror

With the comparator drawn (pair in two W 1 units a side, mirror in two W 0.5 units a side, no wire-load estimates), the macro's untrimmed spread rose to 1.03% sigma/mean over the 30 samples (osc on 30 samples, ramp extracted, comparator schematic), against 1%. The first circuit read 0.48%, and the same configuration with the first circuit's comparator read 0.71% over 24 samples.

- Cause: the comparator's offset and delay differ between the A and B comparators, and the loop amplifier's balance moves with the timing of each ramp's swap (note "Loop amplifier matching", attempts 7 and 8), so comparator mismatch reaches f. The W 0.5 mirror units carry the largest offset of the cell.
- Fix: the mirror units are W 1 (twice the area), which halves their offset variance. The spread is 0.65% over the 30 samples (same run). The extracted delay rises to 69.0, 97.9 and 50.5 ns at tt, ss and ff (comp bench), so ss keeps only 2% of margin against 100 ns. The lasting fix is an amplifier whose balance does not depend on the swap timing.
