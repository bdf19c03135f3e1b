# Operating point failures in the bias cell at ss

- Cause: the ss operating point stopped with "timestep too small". The real cause was a fatal BSIM check (Pclm below zero) in the model bin for nfet_01v8 W 0.42, L 20 at ss. A pfet_01v8 of L 30 has no model bin at all.
- Fix: W 0.5 for the long NMOS devices, and long devices drawn as series stacks with L of 20 um or less.
