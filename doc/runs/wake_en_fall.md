# wake_en_fall

Recorded by `make wake-en-fall` (scripts/record_run.tcl), corner tt, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

EN falls a quarter period after a CLK_OUT rising edge, in the high phase at 26.106 us, and in a second run three quarters of a period after it, in the low phase at 26.616 us.

| Figure | High phase | Low phase |
|---|---|---|
| CLK_OUT pulses that start after EN falls | 2 | 2 |
| EN_CORE falls after EN, us | 2.29 | 1.78 |
| last CLK_OUT pulse, share of the period, % | 50.1 | 50.1 |
| READY falls after the last CLK_OUT falling edge, ns | 0.1 | 0.1 |
| EN_CORE falls after READY, ns | 0.8 | 0.8 |
| highest CLK_OUT from 5 ns after READY fell, V | 0.000 | 0.000 |
