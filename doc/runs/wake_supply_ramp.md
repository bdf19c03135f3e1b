# wake_supply_ramp

Recorded by `make wake-supply-ramp` (scripts/record_run.tcl), corner tt, with the ramp and comparator cells extracted and the other cells on their schematics.

Both supplies ramp from 0 to 1.8 V in 50 us with EN tied to VDDD through 10 kOhm.

| Figure | Value |
|---|---|
| READY after the supplies reach 1.62 V | 7.76 us |
| first CLK_OUT rising edge after READY | 1024 ns |
| 13th CLK_RAW edge after BIAS_OK, less READY | -0.5 ns |
| highest READY before BIAS_OK | 0.040 V |
