# Bias line glitches in the loop amplifier's balance

The loop amplifier's tail, feed and cascode gates hang on the bias lines that the whole core shares. In the ota_bal circuit at tt those lines jump at every ramp swap, by 4.1 mV on PBIAS, 9.4 mV on PCAS and 12.0 mV on NCAS peak to peak over a period (probe run p_a10_static, schematic). A 4 mV step on PBIAS moves a weak-inversion tail current by about 12% while it lasts, and the glitches are locked to the swap, so they do not average out.

- Cause: PBIAS glitches reach the tail source at every swap, in step with the ramp.
- Effect: with the chopper and swaps held, attempt 10 of the note "Loop amplifier matching" reads +0.76%. With PBIAS, PCAS and NCAS from sources inside the amplifier it reads +0.25%, and with each line through 1 MOhm into 1 pF +0.29% (probe runs p_a10_static, p_a10_static_ib, p_a10_static_rc).
- Fix: PBIAS enters the amplifier's tail and feed sources through a 0.5/20 NMOS with its gate at VDD, into four 5/5 PMOS capacitors (about 0.9 pF). Attempt 11 then reads +0.52% at tt in ota_bal, against +1.09% for attempt 10. Filtering PCAS and NCAS as well changes nothing that the probe can resolve.
- Trap: the pass device is W 0.5, not 0.42. The nfet_01v8 bin at W 0.42 and L 20 fails its model check at ss (note "Operating point failures in the bias cell at ss"), and the ota_bal run at ss stopped with "timestep too small".
