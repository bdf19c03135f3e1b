# ota_dc

Recorded by `make ota-dc` (scripts/record_run.tcl), corner ss, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

The ota_ac bench at ss (1.62 V, -40 C) holds the amplifier's output at 0.2 V in unity feedback.

| Figure | Value |
|---|---|
| a0_db, output at 0.2 V | 52.5 |
| a0_op_db, output at the locked V_TH | 62.0 |
| pm_deg | 74.4 |

The architecture's budget asks for 70 dB or more with the output down to 0.2 V at this corner.
