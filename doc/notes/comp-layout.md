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
