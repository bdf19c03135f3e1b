# Sequencer flops lost their state in the whole-macro run

In the first transient of the whole macro (wake bench, tt, schematic) READY never rose. The sequencer alone, driven by the same CLK_RAW and BIAS_OK waveforms from sources, counted correctly.

- Observation: in the whole-macro run a counter flop's output flipped about 2 ns before some CLK_RAW edges, while its clock and reset were steady. It happened at different edges with the trapezoidal and the Gear method, so it was numerical.
- Cause: ngspice's default charge tolerance (chgtol 1e-14 C) is larger than the charge held on a standard-cell storage node (about 1 fF at 1.8 V). In a large circuit, where the time step is set by the analog nodes, the truncation-error control let those nodes drift when the latch switched.
- Fix: every simulation runs with chgtol=1e-16 (the [spice] options of the sign-off configuration). The counter then toggles exactly at each rising edge in the same run.
