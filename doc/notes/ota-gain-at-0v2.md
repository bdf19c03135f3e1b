# Loop amplifier gain with its output at 0.2 V

The first cut had 53 dB of DC gain with OUT at 0.2 V, where the low-voltage sink has about 4 UT for each of its two devices.

- Cause: 1/1 cascodes, with both the cascode and the weak-inversion bottom device at the edge of saturation.
- Fix: 2/2 cascodes, which gave 56 dB at tt with OUT at 0.2 V and 71 dB at OUT = 0.4 V, the settled V_TH at tt.
- Still open: the architecture's budget asks for 70 dB with OUT down to 0.2 V at ss, 1.62 V, -40 C. The ota_ac bench gives 56.2, 62.0 and 50.5 dB at tt, ss and ff with OUT at 0.2 V (schematic, bench bias). A0 at 0.2 V is bounded by the two weak-inversion devices in 0.2 V. The sink's drain must sit near 0.1 V rather than 0.15 V, or the cascode leaves saturation and A0 falls to 45 dB.
