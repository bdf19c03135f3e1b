# NCAS held the sink drain at 0.075 V

- Cause: a short self-cascode bottom in the NCAS leg.
- Fix: two 1/20 devices in series as the bottom, which gives 0.165 V at tt, 0.122 V at ss and 0.206 V at ff (bias_start, schematic).
