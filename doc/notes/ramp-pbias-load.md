# Ramp sources loaded PBIAS with 20 pF

The first ramp cell built each matched source from 150 series-parallel copies of the PBIAS unit (pfet 2/4), 240 um2 for every 100 nA, for a k sigma near 0.4%. That put about 20 pF of gate on PBIAS.

- Effect: in the first wake run at tt (schematic), PBIAS took about 10 us to settle and BIAS_OK rose 12.2 us after EN, so READY could not come within the 25 us of the wake row. Every oscillator transient also took over 4 minutes, half of the devices being in this cell.
- Cause: matching in moderate inversion needs a large area, and all of it hung on the shared bias line.
- Fix: the string and ramp sources are one strong-inversion pfet each (4/40, as two 4/20 in series), mirrored from a local diode node PK. One PBIAS unit feeds a local NMOS mirror that pulls 800 nA out of the PK diode (6.3/40). PBIAS now sees about 50 fF from the cell, and the cell has 53 devices in place of 351.
- Result (ramp_k block bench, schematic): k = 0.9999 at tt and sigma 0.32% over 30 samples (with the 200 nA diode of the first rework), I(IR) 0.51 uA, PK within 1% about 5 us after EN. The PK leg costs 0.8 uA, and the cell takes 2.06 uA at tt in all.
- A 200 nA PK diode settled too slowly (over 10 us), because PK carries about 2 pF and a strong-inversion diode has gm/I near 5.
