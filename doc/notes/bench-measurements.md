# Bench figures lost between analyses

Several benches first printed no figure although their simulations ran.

- drift: the frequency of the row's condition was kept in a vector of the first transient's plot, which the reset before the 27 C, 1.8 V run replaced. Fix: the value is carried in a control variable.
- jitter: the current-noise spectrum was read from plot noise1 after a second noise analysis, so it was the comparator's output noise, and the estimate read 33%. Fix: the current-noise analysis runs first, so its plots are noise1 and noise2.
- wake at ss: ten settled periods from 32 us did not fit in 45 us at 0.78 MHz. Fix: the window starts at 30 us.
- step: the post script that turns the clock edges into overshoot and ringing was not named in the configuration.
- trim: ngspice ran in the project's root and left the osc bench's waveform file there. Fix: it runs in the bench's own folder.
