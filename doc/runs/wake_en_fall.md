# wake_en_fall

Recorded by `make wake-en-fall` (scripts/record_run.tcl), schematic netlists, corner tt.

EN falls a quarter period after a CLK_OUT rising edge, at 30.366 us.

| Figure | Value |
|---|---|
| last CLK_OUT pulse, share of the period | 50.2% |
| READY falls after the last CLK_OUT falling edge | 0.1 ns |
| EN_CORE falls after READY | 0.7 ns |
| highest CLK_OUT from 5 ns after READY fell | 0.000 V |
