# Comparator drew 100 nA in power-down

- Cause: the output pull-up back-fed the second-stage PMOS load into a supply node that the tail shared, so a path to VSS stayed open with EN low.
- Fix: the load has its own series switch. Power-down current is now about 0.2 nA per comparator at tt, ss and ff (comp_delay block bench, schematic, PBIAS still biased).
