# The extracted comparator moves the lock

The drawn comparator passes its own row (comp_function, 61, 86 and 44 ns at tt, ss and ff, comp bench, extracted). In the loop it should not matter, since the loop cancels comparator delay. It does matter, so the macro's configuration still simulates the comparator's schematic.

| osc, code 32 | Comparator schematic | Comparator extracted |
|---|---|---|
| tt | 0.97389 MHz, lock +0.68%, 4.09 uA | 0.96587 MHz, lock +1.31%, 4.17 uA |
| ss | 0.78227 MHz, lock +0.87% | 0.77665 MHz, lock +1.43% |

Both columns come from one `signoff sim signoff/odeum_wake.toml osc --samples 0` at each corner, the right one with the comparator's layout key added to the configuration for that run. The lock rows (1%) fail with the extracted comparator at tt and ss, and f falls by 0.8%.

- Cause: the loop amplifier of the first cut (attempt 5 of the note "Loop amplifier matching") moves its balance by several percent of f for each ns that the swap moves against the ramp reset, so the slower edges of the extracted comparator moved the lock. The comparator's own input capacitance on VA and VB lowers f directly, by about 0.2%.
- Fix: the amplifier now folds the pair drains into the sources of fed cascodes (attempt 11 of the same note), whose balance hardly depends on the swap timing. With it the extracted comparator leaves the lock where the schematic put it, and its layout key is in the macro's configuration.

| osc, fold amplifier | Comparator schematic | Comparator extracted |
|---|---|---|
| tt, code 32 | 0.97687 MHz, lock +0.557% | 0.97489 MHz, lock +0.557% |
| tt, codes 0 / 63 | lock +0.73 / +0.43% | lock +0.67 / +0.56% |
| ss, code 32 | 0.7889 MHz, lock +0.66% | 0.78652 MHz, lock +0.76% |
| ss, codes 0 / 63 | lock +0.89 / +0.44% | lock +0.82 / +0.74% |

The left column at tt and the right column come from `signoff sim` of the osc bench with the new latch, the ramp cell extracted and the amplifier on its schematic; the left column at ss is run a11_osc_ss of the note "Loop amplifier matching".
