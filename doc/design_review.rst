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
       On the fully extracted core the lock holds everywhere but ss, code 0 (+1.106%,
       ``signoff/pending``); see finding 3 of the review of the drawn core.
     - Own row lock_codes, osc at codes 0 and 63 at every corner, on the fully extracted
       core; figures in the README.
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
       step and centre"). It is drawn at 0.90% and centred on the fully extracted core, with
       best codes 30, 3 and 60.
     - Row freq_trimmed (trim bench) on the fully extracted core. ``trim-samples`` (outside
       CI) on 10 mismatch samples at ss and at ff; see finding 4 of the review of the drawn
       core.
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
     - The CPU time that .ci/run prints: 137 core-minutes and 1115 s of wall time on 8
       cores for the clean clone of revision 4126aa3, and 188 core-minutes for 969226f. On
       the fully extracted core the transient decks use KLU and stop once their edges are
       in, and the configurations run side by side; revision a9d8219 took 234 core-minutes
       and 1899 s on an otherwise idle machine, and 90f5826 took 314.5 core-minutes and
       2456 s, over the budget (``signoff/pending``).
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

Findings of the review of the drawn core
----------------------------------------

The core was reviewed once more with all three drawn cells extracted in the loop, on
mismatch samples and at the ends of the trim range, and the plan change that followed was
read by a second reviewer who tried to break it. The macro's configuration now simulates
the extracted amplifier, comparators and ramp cell, so every row below judges the fully
extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The spread has no margin, and its largest term is not measured: 0.745% sigma/mean
       over 30 samples, the lock figure 0.24 to 4.04% with f following it.
     - blocking for the spread row
     - Not fixed yet. The osc bench now prints the CLK_RAW duty and the difference of the
       VA and VB peaks with every run, so the spread run shows the phase inequality of each
       sample. The mismatch budget from block runs on the samples and the probe run with
       the phases forced equal are not run yet.
     - Row spread (1%) in CI. ``spread-samples`` (outside CI) records f, the lock figure,
       the duty and the peak difference of each of the 30 samples.
   * - 2
     - The comparators' offsets make the clock's duty 45.8 to 56.1%.
     - serious
     - Not fixed yet. The comparators are not resized.
     - The duty of every sample is recorded by ``spread-samples``. The own row on CLK_OUT
       duty is not built yet.
   * - 3
     - The drawn amplifier moves the lock past its rows: +1.23 to +1.83% at every corner and
       code, mostly from 7.3 fF of wiring and well on TAIL.
     - blocking for the extracted core
     - The amplifier's layout key is in the macro's configuration. The pair's n-well sits
       on WELL, driven by a replica pair on the same gates, and reaches under TAIL's tracks,
       so TAIL's wiring to fixed nodes fell from 7.3 to 2.14 fF. Three tail units give
       0.3 uA under one cascode, and the input chopper's latch is stronger. Five attempts
       are recorded in the note "Loop amplifier layout", with a wiring budget at ss. The
       lock now reads +0.62 to +0.94% everywhere but ss, code 0 (+1.106%), which stands in
       ``signoff/pending``.
     - Rows lock_tt, lock and lock_codes (osc at codes 0, 32 and 63 at every corner).
   * - 4
     - The trim range has no room for mismatch at ss: at code 0 three of 10 samples stay
       below 0.995 MHz.
     - blocking for parts
     - The string is drawn at 0.90% a code and re-centred on the fully extracted core, with
       2.7% of f below ss and 2.5% above ff, against 2.24% for three sigma of the measured
       spread (note "Trim step and centre"). The best codes are 30, 3 and 60.
     - Row freq_trimmed (trim bench) at every corner. ``trim-samples`` (outside CI): the
       search on 10 samples at ss and at ff.
   * - 5
     - The comparator's delay row has no margin under mismatch: 98.2 ns at ss against
       100 ns.
     - serious
     - Not fixed yet. The comparator's current and delay at ss are not budgeted yet.
     - ``comp-samples`` (outside CI): the comparator bench on 30 samples at ss. Its bias is a
       bench source, so the samples carry the comparators' own mismatch only, and the
       figure includes each comparator's input offset over the ramp's slope.
   * - 6
     - CI's per-bench table is not CPU time, and the layout scripts repeat their helpers.
     - minor
     - The per-bench table of ``.ci/run`` and of the README is labelled as ngspice's
       elapsed analysis time, and the CPU time is the shell's own count of the whole run.
       The three layout scripts source ``layout/drawing.tcl`` for their shared geometry,
       device, row and wiring procedures, and their layouts came out the same.
     - The CPU time that ``.ci/run`` prints. The rebuilt layouts were compared file by file
       (equal but for Magic's timestamp); DRC, LVS and the rows of the three analog
       configurations run in CI.
   * - 7
     - The residual of an imbalance e is (e/2) eps, not e eps.
     - serious
     - The plan no longer blames the comparators for the spread and measures the
       amplifier's balance on samples first (finding 1).
     - Not run yet.
   * - 8
     - Comparators sized for offset alone fail the delay row or the current row.
     - serious
     - No comparator was resized. Their current and delay at ss are to be budgeted first.
     - Not run yet.
   * - 9
     - One shared comparator has no safe start.
     - serious
     - Not adopted. The two comparators stay.
     - None needed while the two comparators stay.
   * - 10
     - A split tail cannot both split the charge and keep the headroom, and removing TAIL's
       charge leaves the ss lock above 1%.
     - blocking for the plan's fix
     - No split tail. TAIL's charge is taken off by the well follower and the third tail
       unit, and the schematic's own ss lock fell from +0.83 to +0.67% at code 32 and from
       +0.95 to +0.76% at code 0 (note "Loop amplifier layout").
     - Rows lock_tt, lock and lock_codes.
   * - 11
     - The README's wake rows named no code, run_current no load, and EN low claimed to
       stop after the current pulse.
     - minor
     - Code 32 and the loads are named. Two more whole pulses follow EN's fall.
     - seq_bench, ``wake-trimmed``, ``wake-en-fall``.

Results of the runs outside CI
------------------------------

Each run is recorded in ``doc/runs`` by its make target at tt unless noted. The header of
each record names the cells that it simulated extracted. Runs made before the amplifier's
layout key entered the macro's configuration simulated the ramp cell and the comparators
extracted and the amplifier's schematic, on the string of 0.89% a code, as noted.

- ``mirror-unbalance``: one PMOS output mirror unit of the amplifier drawn 2% wide moves f
  by -0.005%, where an unchopped mirror would move it by 1.0%.
- ``ota-dc`` (ss, drawn amplifier extracted): 52.5 dB of gain with the output at 0.2 V and
  62.0 dB at the locked V_TH, against the architecture's budget of 70 dB at 0.2 V. This
  budget is not met and stands in ``signoff/pending``.
- ``wake-supply-ramp``: with EN tied high through a 50 us ramp of both supplies, READY stays
  low until BIAS_OK and rises on the 13th CLK_RAW edge after it, 7.8 us after the supplies
  pass 1.62 V.
- ``wake-en-fall`` (fully extracted core, code 32): EN falls a quarter period into a
  CLK_OUT high phase, and in a second run three quarters of a period into it, in the low
  phase. In both runs two more whole CLK_OUT pulses start after EN falls, the last lasts
  50.1% of the period, READY falls 0.1 ns after its falling edge, EN_CORE 0.8 ns after
  READY (2.29 and 1.78 us after EN), and CLK_OUT stays at 0 V afterwards.
- ``block-currents`` (fully extracted core): bias 0.81, ramp and string 2.31, loop
  amplifier 1.49, comparators 0.73 and latch 0.21 uA, 5.54 uA for the core. The amplifier
  drew 0.91 uA on its schematic before the well follower and the third tail unit; the rest
  of the difference is the charge of its drawn phase lines.
- ``comp-samples`` (ss, comparator extracted): the comparator bench on 30 samples reads
  35.9 to 245.2 ns, 24 of 30 above the 100 ns of comp_function. The bench's bias is a bench
  source, and its delay runs from the nominal crossing, so each sample's input offset over
  the ramp's slope (about 0.5 V/us) enters the figure, which the loop's common offset
  cancellation would remove. The delay row's margin under mismatch is therefore not shown
  by this run, and finding 5 of the review of the drawn core stays open.
- ``crossings`` (amplifier schematic, string of 0.89% a code): each block's shortest bench, the trim search at 27 C and 1.8 V, and osc at
  code 32 and at the trimmed code, at the four crossings of the specification's ranges.
  The trimmed codes are 2, 61, 62 and 1 (ss at -40 C and 1.62 V, ff at 85 C and 1.62 V,
  ss transistors with low R and C, ff transistors with high R and C), every one within
  0.995 to 1.005 MHz, and the lock at the trimmed code lies between +0.37 and +0.90%.
  Every block bench meets its row; the comparator's delay at ss, -40 C, 1.62 V is 98.2 ns
  against 100 ns, and the ramp bench, which now ends each ramp at the highest peak, reads
  -0.30% at ff, 85 C, 1.62 V. The two crossings of transistors and R and C in opposite
  directions trim one code outside the 2 to 61 aimed at for the corners.
- ``wake-codes`` (amplifier schematic, string of 0.89% a code): enable to ready at codes 0 and 63 at every corner lies between 9.8 and
  23.8 us (ss, code 63, against 25 us), and the first cycle after ready within +0.14% of
  the settled frequency.
- ``wake-samples``: the wake bench on the 30 mismatch samples at tt, on the netlists with the
  holding latch and the fold amplifier as first entered (attempt 11, before its input
  chopper was made break-before-make), with the ramp cell extracted: every sample ready within 12.1 to 16.1 us and its first cycle within
  +0.47% (note "The latch rings at wake-up in some mismatch samples").
- ``trim-samples`` (fully extracted core, 27 C, 1.8 V): every one of 10 mismatch samples
  reaches 0.995 to 1.005 MHz at ss (codes 2 to 5, 0.9955 to 1.0028 MHz) and at ff (codes
  59 to 61, 0.9957 to 1.0036 MHz).
- ``spread-samples`` (fully extracted core, tt, code 32): the 30 samples of the spread row
  give f sigma/mean 0.838% (sample standard deviation), a lock figure of -0.26 to +2.58%,
  a CLK_RAW duty of 43.6 to 53.3% and VA and VB peaks up to 24.6% apart. The nominal run
  reads +0.77% and 50.1%.
- ``wake-trimmed`` (fully extracted core): the trim search at 27 C and 1.8 V, then the wake
  bench at the code found, at the corner's own supply and temperature. Enable to ready
  takes 15.46, 17.13 and 14.69 us at tt, ss and ff (codes 30, 3 and 60), the first cycle
  lies within +0.007%, and the macro draws 5.70 uA at tt with 20 fF on CLK_OUT and 10 fF
  on READY.
- ``wake-ss-code63`` (fully extracted core): enable to ready 24.60 us against 25 us, the
  least margin of any wake run. The other wake-codes records are on the amplifier's
  schematic.
