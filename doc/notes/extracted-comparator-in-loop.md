# The extracted comparator moves the lock

The drawn comparator passes its own row (comp_function, 61, 86 and 44 ns at tt, ss and ff, comp bench, extracted). In the loop it should not matter, since the loop cancels comparator delay. It does matter, so the macro's configuration still simulates the comparator's schematic.

| osc, code 32 | Comparator schematic | Comparator extracted |
|---|---|---|
| tt | 0.97389 MHz, lock +0.68%, 4.09 uA | 0.96587 MHz, lock +1.31%, 4.17 uA |
| ss | 0.78227 MHz, lock +0.87% | 0.77665 MHz, lock +1.43% |

Both columns come from one `signoff sim signoff/odeum_wake.toml osc --samples 0` at each corner, the right one with the comparator's layout key added to the configuration for that run. The lock rows (1%) fail with the extracted comparator at tt and ss, and f falls by 0.8%.

- Cause: not isolated yet. The likeliest is the amplifier, whose balance moves by several percent of f for each ns that the swap moves against the ramp reset (note "Loop amplifier matching", attempts 7 and 8), so any change in the edges that reach the latch moves the lock. No run has separated that from the comparator's own input capacitance on VA and VB, which lowers f directly. The 0.08 uA more is likely the output inverter conducting longer on the slower edge of Y (not checked).
- Fix: not made yet. The amplifier has to lose its sensitivity to the swap timing first. The comparator's layout key goes into the macro's configuration with that change, and until then the item stands in signoff/pending.
