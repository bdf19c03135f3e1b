# block_currents

Recorded by `make block-currents` (scripts/record_run.tcl), schematic netlists, corner tt.

Each cell of odeum_core gets its own supply source; the core runs in lock at code 32.

| Cell | Current |
|---|---|
| bias | 0.827 uA |
| ramp and string | 2.058 uA |
| trim string logic | 0.000 uA |
| loop amplifier | 0.430 uA |
| two comparators | 0.651 uA |
| latch | 0.137 uA |
| core in all | 4.103 uA |
