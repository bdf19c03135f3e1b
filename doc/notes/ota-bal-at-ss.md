# ota_bal at the slow corner

ota_bal printed no balance at ss. Two faults of the bench stood in the way.

- Cause: four periods from 8 us did not fit in 14 us at 0.79 MHz, so the second clock measurement failed. Fix: the runs end at 17 us, which also covers code 63 at ss.
- Cause: the free-running core has no DC solution, and ngspice's transient operating point left the latch balanced with Q and QB near 0.7 V, so neither ramp ever started (probe run v11_ss). Fix: the bench starts with the latch set (.ic on Q and QB) and both ramps at ground.
