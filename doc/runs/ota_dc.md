# ota_dc

Recorded by `make ota-dc` (scripts/record_run.tcl), schematic netlists, corner ss.

The ota_ac bench at ss (1.62 V, -40 C) holds the amplifier's output at 0.2 V in unity feedback.

| Figure | Value |
|---|---|
| a0_db, output at 0.2 V | 58.4 |
| a0_op_db, output at the locked V_TH | 73.9 |
| pm_deg | 76.2 |

The architecture's budget asks for 70 dB or more with the output down to 0.2 V at this corner.
