# Comparator delay of 100 ns

The first comparator cut took 97 to 103 ns at tt from the ramp crossing V_TH to its output, against the 50 ns budget.

- Cause: the first-stage output node had to swing from near 0 V up to the second stage's switching point, driven by a pair current that grows only linearly with the ramp. Mirror devices 0.42 um wide made it worse, since their higher threshold put that point at 0.73 V.
- Fix: mirror and second-stage devices of W/L 1/0.15, three tail units and one load unit (0.3 and 0.1 uA in place of 0.2 and 0.2). The delay is now 36 to 38 ns at tt, ss and ff (comp_delay block bench, schematic).
