# The wake bench needs its 2 ns step

With a 5 ns step limit (and reltol 3e-4) the wake bench lost its settled frequency at ff. At code 32 no tenth CLK_OUT edge came before 40 us, and at code 0 (`make wake-ff-code0`) CLK_OUT stopped for 5.4 us from 27.9 us and ferr_pct read +81%. CLK_RAW ran on at 0.60 us a period, EN stayed high and BIAS_OK never fell below 1.96 V. READY fell at a CLK_RAW falling edge (28.17 us), and the sequencer counted its eleven cycles again.

- Cause: the step limit of the simulation. The same deck with a 2 ns limit, at reltol 3e-4 and at 1e-4, keeps READY high from 9.9 us to the end (ferr_pct +0.19% at ff, code 0, and +0.055% at ff, code 32). The sequencer runs as sky130_fd_sc_hd transistors, whose internal edges last tens of ps. Which of its nodes went wrong with the coarser step was not traced.
- Fix: the wake bench keeps `tran 2n ... 0 2n`. The loop benches (osc, drift, trim) have no logic on transistors, and take 5 ns.
