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
       drawn. ``crossings`` (outside CI) trims the four crossings of passives against
       transistors to codes 4, 58, 59 and 3.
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
       ``wake-codes`` (outside CI) meets both rows at codes 0 and 63 at every corner.
       ``wake-samples`` (outside CI) finds the latch ringing at release in 7 of 30 mismatch
       samples, because V_TH and both ramps still sit at ground (``signoff/pending``).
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
       swap was first cancelled by 4 fF cross capacitors, and is now removed at its cause by
       the fold cascodes (review of the first circuit, finding 2).
     - ota_delay and ota_bal block benches at tt, ss and ff (note "A chopper at the ramp
       phase puts the amplifier delay into the period"); lock rows (osc) at every corner.

Findings of the review of the first circuit
-------------------------------------------

The first circuit was reviewed once more before the core was drawn, as at a design review
of a circuit: its benches and records, and the plan for the layout, model, flow and CI
budget. The table keeps each finding and what covers it now. Where the fix is not built
yet, the finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Lock fails at the codes that trim ss: +1.40% at ss, code 1.
     - blocking
     - The lock holds at both ends of the trim range with the fold amplifier (attempt 11 of
       the note "Loop amplifier matching"), which has no tuned capacitor. The lock figure
       follows f from code to code within 0.15% of f (note "What the lock figure measures").
       With the drawn amplifier in the loop the lock reads +1.2 to +1.8%, so the macro's
       rows still simulate the amplifier's schematic (``signoff/pending``, note "Loop
       amplifier layout").
     - Own row lock_codes, osc at codes 0 and 63 at every corner (ramp cell and comparators
       extracted, amplifier schematic); figures in the README.
   * - 2
     - The amplifier's swap moves charge in proportion to fF of drain capacitance; two
       4 fF MIMs cancel it for one V_R only.
     - blocking
     - Removed at its cause. The pair drains are chopped onto the sources of fed fold
       cascodes, so both sit at one potential across the swap, and no capacitor is tuned to a
       charge. The input chopper is break-before-make. ota_bal still reads +0.62, +0.70 and
       +0.52% at tt, ss and ff against +/-0.3%, carried by the tail node's charge and the
       bias-line glitches at each swap (notes "Tail node charge in the loop amplifier's
       balance" and "Bias line glitches in the loop amplifier's balance"); this stands in
       ``signoff/pending``.
     - ota_bal and ota_bal_sym block benches (``benches/blocks/odeum_blocks.toml``) at tt, ss
       and ff and at the V_R of codes 0 and 63 for the attempts.
   * - 3
     - The trim range has one code to spare at ss.
     - serious
     - The string is drawn at 0.89% a code, the only steps that give both half a step within
       0.45% and ss and ff best codes between 2 and 61 lie between 0.87 and 0.90% (note "Trim
       step and centre"). It is centred on the macro's configuration (ramp cell and
       comparators extracted): best codes in the README. The drawn amplifier would move every
       best code down by about three (``signoff/pending``).
     - Row freq_trimmed (trim bench) on the core with the ramp cell extracted.
       ``trim-samples`` (outside CI): every one of 10 mismatch samples reaches 0.995 to
       1.005 MHz at ss (codes 3 to 6) and at ff (codes 57 to 59).
   * - 4
     - BIAS_OK is not sized for mismatch.
     - serious
     - The detector's rising trip sits near half the settled current (R_D of six segments,
       sink in four units), note "BIAS_OK under mismatch".
     - Own row bias_ok_samples: bias_start on 30 samples, every one within 5 us (latest
       3.65 us, schematic).
   * - 5
     - The planted amplifier fault stops being simulated once the amplifier is drawn.
     - blocking for CI
     - The amplifier's fault (C_I entered as 6 x 6 um) changes its generator, its sheet and
       its layout script alike, so LVS still matches, and is caught by ota_stability on the
       extracted amplifier. The layout fault lives in the comparator's layout script.
     - Faults ota_ci_small (ota_stability, ``signoff/odeum_ota.toml``) and comp_pair_drain
       (LVS of odeum_comp).
   * - 6
     - The amplifier pair cannot be drawn ABBA at one 0.42/0.5 device a side.
     - serious
     - The amplifier's pair is two 0.42/0.5 units a side, drawn ABBA with a dummy at each
       end, and each swapped mirror's units are interdigitated. The comparator pair is two
       units a side and drawn ABBA with dummies.
     - ota_stability on the extracted amplifier and comp_function on the extracted
       comparator.
   * - 7
     - Block benches probe device currents that extraction renames.
     - serious
     - The drawn cells' benches measure at their ports only.
     - comp, ramp and ota_ac benches (extracted). ramp_k and ota_bal are block benches on the
       schematic.
   * - 8
     - A model fitted to ota_bal cannot agree within 1%.
     - serious
     - ota_bal runs at the loop's operating point. The model is not built yet.
     - ota_bal block bench; model_agreement stands in ``signoff/pending``.
   * - 9
     - CI is over its CPU budget.
     - blocking on a 2-core machine
     - The osc, drift, trim and step transients start near lock with V_TH held at 1.82 V_R
       for 2 us by a bench switch, in place of an operating point and a restart, take their
       figures from 11 us and end once they are in; reltol is 3e-4, and the loop benches
       step at 5 ns. See the note "CI time", with the comparison of every figure.
     - The CPU time that .ci/run prints, by bench and in all: 137 core-minutes and 1115 s of
       wall time on 8 cores for the clean clone of revision 4126aa3. With the comparators
       extracted and the fold amplifier, revision 969226f took 188 core-minutes and 1608 s,
       over the budget again (``signoff/pending``).
   * - 10
     - VDDA and VDDD are separate pins with no level shifter.
     - minor
     - Not fixed yet.
     - The pd run with the supplies 0.36 V apart is not run yet.
   * - 11
     - The amplifier benches feed V_R through 100 kOhm.
     - minor
     - ota_bal feeds V_R from the string cell itself.
     - ota_bal block bench.
   * - 12
     - The leaf schematics are netlists on a grid.
     - minor
     - Not fixed yet.
     - None yet.
   * - 13
     - An unmet budget is not on the pending list: 58 dB against 70 dB with the output at
       0.2 V at ss.
     - minor
     - Listed in ``signoff/pending``.
     - ``ota-dc`` (outside CI).

Results of the runs outside CI
------------------------------

Each run is recorded in ``doc/runs`` by its make target at tt unless noted, with the ramp
cell and the comparators extracted and the other cells on their schematics. The wake and
trim runs on mismatch samples ran on earlier netlists, as noted.

- ``mirror-unbalance``: one PMOS output mirror unit of the amplifier drawn 2% wide moves f
  by -0.005%, where an unchopped mirror would move it by 1.0%.
- ``ota-dc`` (ss): 52.1 dB of gain with the output at 0.2 V and 62.3 dB at the locked V_TH,
  against the architecture's budget of 70 dB at 0.2 V. This budget is not met and stands in
  ``signoff/pending``; the lock rows at ss hold.
- ``wake-supply-ramp``: with EN tied high through a 50 us ramp of both supplies, READY stays
  low until BIAS_OK and rises on the 13th CLK_RAW edge after it, 7.8 us after the supplies
  pass 1.62 V.
- ``wake-en-fall``: EN falls a quarter period into a CLK_OUT high phase. The last pulse
  lasts 50.0% of the period, READY falls 0.1 ns after its falling edge, EN_CORE 0.8 ns after
  READY, and CLK_OUT stays at 0 V afterwards.
- ``block-currents``: bias 0.81, ramp and string 2.31, loop amplifier 0.91 (schematic),
  comparators 0.73 and latch 0.20 uA, 4.95 uA for the core.
- ``crossings``: each block's shortest bench, the trim search at 27 C and 1.8 V, and osc at
  code 32 and at the trimmed code, at the four crossings of the specification's ranges.
  The trimmed codes are 2, 61, 62 and 1 (ss at -40 C and 1.62 V, ff at 85 C and 1.62 V,
  ss transistors with low R and C, ff transistors with high R and C), every one within
  0.995 to 1.005 MHz, and the lock at the trimmed code lies between +0.37 and +0.90%.
  Every block bench meets its row; the comparator's delay at ss, -40 C, 1.62 V is 98.2 ns
  against 100 ns, and the ramp bench, which now ends each ramp at the highest peak, reads
  -0.30% at ff, 85 C, 1.62 V. The two crossings of transistors and R and C in opposite
  directions trim one code outside the 2 to 61 aimed at for the corners.
- ``wake-codes``: enable to ready at codes 0 and 63 at every corner lies between 9.8 and
  23.8 us (ss, code 63, against 25 us), and the first cycle after ready within +0.14% of
  the settled frequency.
- ``wake-samples``: the wake bench on the 30 mismatch samples at tt, on the netlists with the
  holding latch and the fold amplifier as first entered (attempt 11, before its input
  chopper was made break-before-make), with the ramp cell extracted: every sample ready within 12.1 to 16.1 us and its first cycle within
  +0.47% (note "The latch rings at wake-up in some mismatch samples").
- ``trim-samples``: see finding 3 of the review of the first circuit; these runs are on the
  string of 0.96% a code and the first cut's amplifier, and are not run again yet.
