* SUPPLY AND CONTROLS
vsupply supply 0 {vdd}
rsupply supply vdda 2
ven en_src 0 pwl(0 {en_start} {t_en} {en_start} {t_en + 10n} {vdd})
ren en_src en_core 10k
* Trim code, T5 the most significant bit, stepped by step_codes between t_up and t_down
.func code_bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
vt0 t0_src 0 pwl(0 {vdd * code_bit(code, 0)} {t_up} {vdd * code_bit(code, 0)} {t_up + 10n} {vdd * code_bit(code + step_codes, 0)} {t_down} {vdd * code_bit(code + step_codes, 0)} {t_down + 10n} {vdd * code_bit(code, 0)})
rt0 t0_src t0 10k
vt1 t1_src 0 pwl(0 {vdd * code_bit(code, 1)} {t_up} {vdd * code_bit(code, 1)} {t_up + 10n} {vdd * code_bit(code + step_codes, 1)} {t_down} {vdd * code_bit(code + step_codes, 1)} {t_down + 10n} {vdd * code_bit(code, 1)})
rt1 t1_src t1 10k
vt2 t2_src 0 pwl(0 {vdd * code_bit(code, 2)} {t_up} {vdd * code_bit(code, 2)} {t_up + 10n} {vdd * code_bit(code + step_codes, 2)} {t_down} {vdd * code_bit(code + step_codes, 2)} {t_down + 10n} {vdd * code_bit(code, 2)})
rt2 t2_src t2 10k
vt3 t3_src 0 pwl(0 {vdd * code_bit(code, 3)} {t_up} {vdd * code_bit(code, 3)} {t_up + 10n} {vdd * code_bit(code + step_codes, 3)} {t_down} {vdd * code_bit(code + step_codes, 3)} {t_down + 10n} {vdd * code_bit(code, 3)})
rt3 t3_src t3 10k
vt4 t4_src 0 pwl(0 {vdd * code_bit(code, 4)} {t_up} {vdd * code_bit(code, 4)} {t_up + 10n} {vdd * code_bit(code + step_codes, 4)} {t_down} {vdd * code_bit(code + step_codes, 4)} {t_down + 10n} {vdd * code_bit(code, 4)})
rt4 t4_src t4 10k
vt5 t5_src 0 pwl(0 {vdd * code_bit(code, 5)} {t_up} {vdd * code_bit(code, 5)} {t_up + 10n} {vdd * code_bit(code + step_codes, 5)} {t_down} {vdd * code_bit(code + step_codes, 5)} {t_down + 10n} {vdd * code_bit(code, 5)})
rt5 t5_src t5 10k

xcore vdda 0 en_core t0 t1 t2 t3 t4 t5 clk_raw bias_ok odeum_core
* Sequencer clock input
cload clk_raw 0 10f
