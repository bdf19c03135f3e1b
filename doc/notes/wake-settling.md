# Loop settling within the wake budget

With C_I of 1 pF (tau of 2 us) the first cycle after READY was 0.77% off the settled frequency at tt and 0.90% at ff (wake bench, schematic), against the 1% of the wake_freq row. The loop starts from twice the frequency after the V_TH preset and has about 10 us from BIAS_OK to the first CLK_OUT cycle.

- Cause: about five time constants between BIAS_OK and the first gated cycle leave e^-5, near 0.7%.
- Fix: C_I of 0.7 pF (18.6 x 18.6 um MIM), so tau = 2 C_I V_R / (B I_tail) is 1.4 us. The error is now 0.09, 0.08 and 0.12% at tt, ss and ff, and the phase margin is 77.1, 76.2 and 76.6 degrees (ota_ac), from about 80 before.
