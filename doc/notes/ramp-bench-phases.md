# The ramp bench at the hot low-supply crossing

At the crossing ff, 85 C, 1.62 V with low R and C (`make crossing-ff-hot-low`, record "crossing_ff_hot_low", ramp cell extracted) the ramp bench reads droop_pct -99.3%, against +0.15% at the ff corner. The loop at the same crossing locks (osc, +0.36% at code 32) and its ramps peak at 0.66 V.

- Cause: the bench's phases are fixed in time. With low C and the hot fast current, VB climbs to 1.0 V before its phase ends. There the NMOS steering switch, gate at 1.62 V, pinches off, STEER rises to 1.5 V, and at the next swap STEER dumps onto C_A, so VA steps by 93 mV. The low band of the linearity figure (0.04 to 0.06 V) then falls inside that step, and the slope there reads 143 V/us. This was seen in a copy of the crossing's deck with STEER, CHG_A, CHG_B and VACT saved.
- Fix: the bench now ends each ramp as the loop's comparators would. A bench latch (a behavioural source holding its state on a 1 fF node) swaps PH and PHB when the active ramp passes the highest peak by 60 mV, so every ramp ends just above the band it is measured in, at every corner. The second A and B ramps are found by counting PH and PHB edges instead of fixed times. With the amplifier's input on VACT now drawn as two pair units a side, the bench reads droop_pct -0.11, -0.20 and -0.05% at tt, ss and ff (`signoff sim signoff/odeum_ramp.toml ramp`, extracted) and -0.30% at this crossing (`signoff sim benches/runs/odeum_runs.toml ramp --corner ff_hot_low`, ramp cell extracted).
