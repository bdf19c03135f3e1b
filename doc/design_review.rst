Design review of the plan
=========================

The plan was reviewed twice before the first circuit was drawn, by reading and arithmetic
against the specification. The table keeps each finding, how it was fixed, and the test or
run that covers it. A run named "outside CI" is a make target whose result is recorded in
``doc/runs``. Anything not run yet says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Trim range missed the ff corner: with typical on code 32 and 0.9% a code, the best
       code at ff gave 1.0076 MHz.
     - blocking
     - 1.000 MHz at typical on code 29, 64 geometric taps (q = 1.009), string 2 um wide.
     - Row freq_trimmed (trim bench) at every corner, on the schematic until the core is
       drawn. The crossings of passives against transistors are not run yet.
   * - 2
     - The amplifier works large-signal, so a source-sink imbalance e of its mirrors moves
       f by e/2 and its offset by V_os / V_R.
     - blocking
     - The planned chopper around the pair and the NMOS mirrors was replaced (second
       review, case 1). The input pair alone is chopped at PH, gates and drains, and the two
       units of every 1:1 mirror swap under their cascodes at PH, so offset and imbalance
       change sign with the ramp while the mirror nodes see unchopped waveforms.
     - Row spread (osc, 30 samples). Make target ``mirror-unbalance`` (outside CI) draws
       one PMOS output mirror unit 2% wide; with the swap the design expects f to move well
       under 0.2%, where an unchopped mirror moves it by 1.0%.
   * - 3
     - Mirrors sized for offset put their poles at the amplifier's unity-gain frequency.
     - blocking
     - Mirror poles placed about three times above the unity-gain frequency.
     - Row ota_stability (ota_ac) at every corner, and the step rows.
   * - 4
     - The input pair's gate capacitance loads the ramp and shares charge at each swap.
     - serious
     - Small pair, VACT discharged with the outgoing ramp before the select switch joins
       the new one (break-before-make in the ramp cell).
     - Rows lock_tt and lock (osc), and drift at every corner over 1.62 to 1.98 V.
   * - 5
     - The output sink has no headroom at ss, -40 C, where V_TH settles near 0.22 V.
     - serious
     - Low-voltage cascode with weak-inversion bottom devices.
     - Lock and drift rows at ss. ota_ac at ss with the output at 0.2 V prints a0_db
       (make target ``ota-dc``).
   * - 6
     - The V_TH preset could not exist, and a start from VSS could lock the latch.
     - serious
     - BIAS_OK detector holds the latch, both ramps and the sequencer in reset; the
       amplifier presets V_TH to V_R as a follower; the latch gates S with PH and R with PHB.
     - Rows wake_time and wake_freq at every corner; ``wake-supply-ramp`` (outside CI).
       Wake at codes 0 and 63 and on the mismatch samples is not run yet.
   * - 7
     - Power-up with EN high left the sequencer uncleared.
     - serious
     - The sequencer is cleared asynchronously while BIAS_OK is low.
     - Row seq_bench (seq_tb reset test from EN = 1, BIAS_OK = 0, failing on any unknown
       output); ``wake-supply-ramp`` (outside CI).
   * - 8
     - EN falling mid-cycle cut CLK_OUT.
     - serious
     - The sequencer closes the gate and drops READY on the next CLK_RAW falling edge after
       the synchronised fall of EN, then drops EN_CORE.
     - Row seq_bench (EN dropped at 20 random phases, pulse width and gate checks);
       ``wake-en-fall`` (outside CI); row pd_current after the delayed power-down.
   * - 9
     - The wake budget left out the synchroniser and under-counted start-up.
     - serious
     - N = 11, start-up leg of about 1 uA on PBIAS.
     - Rows wake_time and wake_freq at every corner; row bias_startup with the PBIAS load.
   * - 10
     - The bias cell's current was under-counted.
     - minor
     - Beta-multiplier legs of 0.1 and 0.4 uA, the cell at 0.83 uA at tt.
     - Make target ``block-currents`` (outside CI) prints each block's current at tt.
   * - 11
     - G_eff was half its value.
     - minor
     - tau = 2 C_I V_R / (B I_tail); with B = 1 and I_tail of 0.2 uA, C_I of 0.7 pF gives
       tau of 1.4 us, shorter than planned so that the loop settles from twice the
       frequency to within 1% by the 13th edge.
     - Step rows (step bench).
   * - 12
     - The step bench runs about 120 us at ss.
     - minor
     - None needed.
     - CI wall time, recorded in the README.
   * - 13
     - The string alone uses 3.25% of the 4% drift limit at 85 C.
     - minor
     - None yet: the stretch row needs another first-order term.
     - Row drift at every corner; drift_stretch printed.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Chopping at PH puts the amplifier's delay into the period: T_H = 2 R_T C / k + 2t.
     - blocking
     - Nothing with a delay sits inside a chopper switched at the ramp swap. The measured
       delay of the pair and NMOS mirrors, 58 to 73 ns, would have moved f by 24 to 29%.
       Only the pair and its switches are chopped; the charge its drains carry across the
       swap is cancelled by 4 fF cross capacitors to the opposite gates.
     - ota_delay and ota_bal block benches at tt, ss and ff (note "A chopper at the ramp
       phase puts the amplifier delay into the period"); lock rows (osc) at every corner.

Results of the runs outside CI
------------------------------

Each run is recorded in ``doc/runs`` by its make target, on the schematic netlists at tt
unless noted.

- ``mirror-unbalance``: one PMOS output mirror unit drawn 2% wide moves f by -0.007%, where
  an unchopped mirror would move it by 1.0%.
- ``ota-dc`` (ss): 58.4 dB of gain with the output at 0.2 V and 73.9 dB at the locked V_TH,
  against the architecture's budget of 70 dB at 0.2 V. This budget is not met; the lock and
  drift rows at ss hold.
- ``wake-supply-ramp``: with EN tied high through a 50 us ramp of both supplies, READY stays
  low until BIAS_OK and rises on the 13th CLK_RAW edge after it, 5.7 us after the supplies
  pass 1.62 V.
- ``wake-en-fall``: EN falls a quarter period into a CLK_OUT high phase. The last pulse
  lasts 50.2% of the period, READY falls 0.1 ns after its falling edge, EN_CORE 0.7 ns after
  READY, and CLK_OUT stays at 0 V afterwards.
- ``block-currents``: bias 0.83, ramp and string 2.06, loop amplifier 0.43, comparators 0.65
  and latch 0.14 uA, 4.10 uA for the core. The ramp cell is over its planned 1.0 uA by its
  local mirror (0.9 uA), which the total of 4.23 uA with the sequencer still carries.
