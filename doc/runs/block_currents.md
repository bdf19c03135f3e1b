# block_currents

Recorded by `make block-currents` (scripts/record_run.tcl), corner tt, with the ramp, comparator and amplifier cells extracted and the other cells on their schematics.

Each cell of odeum_core gets its own supply source; the core runs in lock at code 32.

| Cell | Current |
|---|---|
| bias | 0.807 uA |
| ramp and string | 2.314 uA |
| trim string logic | 0.000 uA |
| loop amplifier | 1.486 uA |
| two comparators | 0.727 uA |
| latch | 0.207 uA |
| core in all | 5.541 uA |
