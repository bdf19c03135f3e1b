# Ramp cell layout: logic coupling into the local mirror

The drawn ramp cell (layout/odeum_ramp.tcl) places the source rows K0 S0 R0 over R1 S1 K1 with the local reference, the power-down pulls and the NMOS mirror beside them, then the logic rows with each PMOS over its NMOS, the ramp switches, and the MIM units in one row A B B A. Metal2 tracks in channels between the rows carry the nets, and metal3 trunks join the channels. VA and VB run on tracks of equal length with VSS between them, and every unit has an equal metal4 strap.

## What failed

The first floorplan put the NMOS mirror row between the PMOS and NMOS logic rows and ran every trunk in one field at the right edge of the cell.

- Effect: the first ramp bench at tt (extracted cell, the other cells as schematics) read a droop of -18.5% on VA and +12.0% on VB, and the cell current swung between 1.1 and 2.2 uA within each phase.
- Cause: NK, the gate node of the 1:8 mirror that pulls 800 nA out of PK, runs near 100 nA in moderate inversion, so one mV on it moves the ramp current by a few percent. Its trunk lay beside the RST_A trunk and its tracks beside the PH and SEL_B tracks, 7.5, 3.3 and 1.8 fF in the extraction, and every logic net carried 55 to 85 fF.
- Fix: PK, NK, PBIAS and PCAS stay in the source corner (MRU and MRC close the second source row, the pulls close the first, the NMOS mirror sits right below), each logic gate stands over its partner, and every trunk is placed near its own vias. STEER, whose charge goes straight into the active ramp, gets its own trunk with 1.6 um clear on each side, and the dump switch MDP moved into the switch row.
- Result (signoff extract, then the ramp bench, extracted): switching logic couples under 0.1 fF into PK and NK, the logic nets carry 7 to 19 fF, and the droop reads 0.19, 0.55 and 0.15% at tt, ss and ff.

## Bench traps met on the way

- A comparator threshold fixed at 0.75 V drove the cold ramps into the limit of the steering switch. At ss VB stopped near 0.81 V, STEER rose to 1.54 V, and its charge stepped the next ramp, so the slope near reset read -99%. The phases now end at most 0.55 V at ss (1.1 us half periods), 60 mV above the highest peak.
- With the bias cell in the bench, PK needed about 11 us after EN to settle at ss, and a ramp measured at 9 us read 1.2% where the settled one reads 0.07% (ramp bench with the schematic cells and the extracted ramp cell, ss).
- The select hand-over to VACT comes later on the drawn cell (SEL_A carries 13 fF in place of 2 fF), at about 0.03 V on a tt ramp, so the slopes are taken over 20 mV bands centred on 0.05 V and on the peak.
- A configuration that lists odeum_bias, odeum_trim, odeum_ota, odeum_comp and odeum_latch without layouts fails the row as met on the schematic. The bench therefore builds those loads from kit devices with the cells' sizes.

## The select hand-over lands on the ramp

With the unit shrunk to 12.1 um to re-centre the frequency on the extracted cell, ramp_function failed at ff: -4.55% on VA against +0.16% on VB (ramp bench, extracted).

- Cause: the extracted select nets carry 7 to 19 fF against the 2 fF of the old estimates, so VACT joins the new ramp late, near 0.03 V at tt. The discharged VACT then takes charge from the ramp, which kinks VA between 0.02 and 0.05 V. With the faster ramp of the smaller unit, the kink fell inside the 0.04 to 0.06 V band where the bench takes the slope near reset.
- Fix for now: the unit stays at 12.4 um and the frequency is re-centred by the string (tap 29 at 363.2 kOhm in place of 381.3 kOhm). The late hand-over itself is not mended. It moves charge at every swap, so it belongs with the amplifier rework, which has to fix the order and spacing of the swap and the reset.
