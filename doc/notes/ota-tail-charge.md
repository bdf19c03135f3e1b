# Tail node charge in the loop amplifier's balance

With every switch held, the loop amplifier reads about +0.8% in the ota_bal circuit at tt, although its DC transfer averaged over a linear ramp gives -0.06% (attempt 5) and -0.16% (attempt 10 of the note "Loop amplifier matching"). The error is dynamic, and the chopper cannot remove it.

- Cause: the tail node follows the lower gate of the PMOS pair. It rises with the ramp up to the crossing, where its charging current is shared between the two drains, and at the reset it falls after VACT has already dropped, wholly through the source-side device. Each ramp leaves about C_TAIL times 2 n U_T on the source side.
- Evidence (probe runs at tt, V_TH held at 0.35 V, schematic): the pair and tail of attempt 5 with ideal mirrors read +0.80% (p_pair), +0.12% with a current source in place of the tail devices (p_pair_it), and +3.03% with 20 fF more on TAIL (p_pair_ct), about 0.11% a fF.
- Fix so far: the tail cascodes at W 0.42 in place of 2 (attempt 10). The rest is open.
- Layout: the pair's n-well is tied to TAIL, so its capacitance to the substrate, which the schematic does not carry, will add to this once the cell is drawn. On the schematic, wells on SUPPLY read +0.64% against +0.55% (attempts 15 and 11 of the note "Loop amplifier matching", probe runs), so moving the well only pays once that capacitance is extracted.
- Drawn: the pair's well sits on WELL, the source of a replica pair on the same gates, and WELL's track and well run beside and under TAIL, so that only 2.1 fF of TAIL's extracted wiring goes to fixed nodes, against 7.3 fF with the well on TAIL. The tail carries 0.3 uA from three units under one cascode. The runs are in the note "Loop amplifier layout", section "Lock on the fully extracted core".
