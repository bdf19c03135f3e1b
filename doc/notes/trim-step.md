# Trim step and centre

The string's taps are geometric, so a code moves f by the same fraction everywhere. Two figures fix the step. Half a step is the worst best-code error, which we keep within 0.45% to leave room inside the 0.5% of freq_trimmed. The best codes at ss and ff, at 27 C and 1.8 V, must also lie between 2 and 61, so that mismatch and layout capacitance have codes left at both ends.

- Span. At code 29 the trim bench reads 0.78634 MHz at ss and 1.31815 MHz at ff (run a2 below), a ratio of 1.676, so ss and ff are ln(1.676) / ln(1 + step) codes apart.
- With a step of 0.96% a code (0.95% measured) the span is 54 codes, which leaves four codes at each end, but half a step is 0.475%.
- The 0.85% a code first aimed at gives a span of 61 codes, more than the 59 between codes 2 and 61.
- Only 0.87 to 0.90% a code meets both. The string was drawn at 0.89% (ratio 1.0089), which gives a span of 58.2 codes and half a step of 0.445%, so the centre must sit within about 0.4 of a code of 31.5. It is now drawn at 0.90% (attempt 7 below).

| Attempt | Ratio, tap 29 | Best codes tt / ss / ff | Run |
|---|---|---|---|
| 1 | 1.0096, 363.2 kOhm | 29 / 4 / 58 | trim in CI of 74ef9b9, ramp extracted, amplifier of attempt 5 |
| 2 | 1.0089, 362.9 kOhm | 30 / 3 / 61 | a1, ramp and comparators extracted, fold amplifier's schematic |
| 3 | 1.0089, 359.7 kOhm | 29 / 2 / 60 | a2, as a1 with the first drawn amplifier extracted |
| 4 | 1.0089, 361.6 kOhm | 30 / 3 / 62 | a4, the macro's configuration (ramp cell and comparators extracted, amplifier schematic) |
| 5 | 1.0089, 364.2 kOhm | 30 / 2 / 61 | a5, as a4; the trim row of the CI of 969226f reads the same |
| 6 | 1.0089, 354.1 kOhm | 29 / 2 / 60 | a6, every drawn cell extracted (amplifier as drawn in cf2b35a) |
| 7 | 1.0090, 354.1 kOhm | 29 / 3 / 60 | a7, as a6 |
| 7 | 1.0090, 354.1 kOhm | 30 / 3 / 60 | a8, as a7 with the amplifier's well follower |

Each run is `signoff sim` of the trim bench at tt, ss and ff with `--at temp=27 --at vdd=1.8`; a1 to a3 ran on copies of the string netlist with the ratio and tap shown, a4 and a5 on the project's.

- Centring. From a1 the exact ss and ff codes for 1.000 MHz were 2.74 and 61.1, a centre 0.4 of a code high. Attempt 4 lowered the tap of code 29 to move it, but a lower tap raises f and so moves every best code up, and ff went to code 62. The fix was a higher tap: from a4 the exact codes were 3.11 and 61.52, so the tap went up by 0.8 of a code to 364.2 kOhm, and a5 finds codes 2 and 61 (1.0026 and 0.9975 MHz), 30 at tt (0.9958 MHz).
- The drawn amplifier lowers f by about 2.8% at tt (note "Loop amplifier layout"), which is three codes, so the centre had to move again once the macro simulated it.

## Re-centring on the fully extracted core

With the drawn amplifier in the macro's configuration, every row judges the extracted amplifier, comparators and ramp cell. Attempt 6 lowered the tap of code 29 by 2.8% to 354.1 kOhm, the drop of f that the drawn amplifier gave at tt. Its runs (a6) read:

| Corner | Codes and f (MHz) | Exact code for 1.000 MHz | Step there |
|---|---|---|---|
| tt | 29: 1.00390, 30: 0.99512 | 29.44 | 0.882% |
| ss | 4: 0.98587, 3: 0.99447, 2: 1.00319 | 2.36 | 0.873% |
| ff | 60: 1.00404, 61: 0.99523 | 60.46 | 0.885% |

The best codes 2 and 60 lie inside 2 to 61 and freq_trimmed holds at every corner, but the measured step near code 2 is only 0.873%, so the 2.36 codes below ss leave 2.1% of f. The spread of the fully extracted core, 0.745% sigma/mean on the 30 samples at tt (review of the drawn core, finding 1), asks for 2.24% at each end.

Attempt 7 drew the string at 0.90% a code (ratio 1.0090) on the same tap. The range from code 0 to 63 grows by about 0.6%, and the half step stays at 0.447% as measured at tt. Its runs (a7) read:

| Corner | Codes and f (MHz) | Exact code for 1.000 MHz | Step there |
|---|---|---|---|
| tt | 29: 1.00393, 30: 0.99504 | 29.44 | 0.893% |
| ss | 4: 0.98830, 3: 0.99703, 2: 1.00586 | 2.66 | 0.886% |
| ff | 59: 1.00996, 60: 1.00100, 61: 0.99212 | 60.11 | 0.896% |

The exact codes are centred on 31.4, with 2.66 codes (2.4% of f) below ss and 2.89 codes (2.6%) above ff, so three sigma of the measured spread fits at both ends. The best codes are 29, 3 and 60 (1.0039, 0.9970 and 1.0010 MHz).

Both runs are `signoff sim signoff/odeum_wake.toml trim --corner C --at temp=27 --at vdd=1.8 --samples 0` on the project's netlists, with the amplifier as drawn before its well follower (note "Loop amplifier layout").

The well follower and the third tail unit raised f by about 0.2%. The same string on the amplifier now drawn (run a8) reads:

| Corner | Codes and f (MHz) | Exact code for 1.000 MHz |
|---|---|---|
| tt | 29: 1.00629, 30: 0.99733 | 29.70 |
| ss | 5: 0.98281, 4: 0.99159, 3: 1.00062 | 3.07 |
| ff | 59: 1.01086, 60: 1.00183, 61: 0.99287 | 60.20 |

The centre sits at 31.6, with 3.07 codes (2.7% of f) below ss and 2.80 codes (2.5%) above ff. The best codes are 30, 3 and 60 (0.9973, 1.0006 and 1.0018 MHz). `make trim-samples` runs the search on 10 mismatch samples at ss and at ff on these netlists (doc/runs).
