# wake_en_fall

Recorded by `make wake-en-fall` (scripts/record_run.tcl), corner tt, with the ramp and comparator cells extracted and the other cells on their schematics.

EN falls a quarter period after a CLK_OUT rising edge, at 25.537 us.

| Figure | Value |
|---|---|
| last CLK_OUT pulse, share of the period | 50.0% |
| READY falls after the last CLK_OUT falling edge | 0.1 ns |
| EN_CORE falls after READY | 0.8 ns |
| highest CLK_OUT from 5 ns after READY fell | 0.000 V |
