loop amplifier balance at the loop's operating point
* The whole core runs open at the amplifier output: V_TH is held by a source, the
* comparators, latch, ramps, string and bias are the cells themselves. The V_TH at which
* the amplifier's mean output current is zero is the closed loop's lock point, and the
* ramp mean there against V_R is the amplifier's balance error.

.param code=32
.param vth_set=0.37

* START
* The free-running core has no DC solution, so ngspice falls back to a transient operating
* point, which can leave the latch balanced with Q and QB near 0.7 V for good. The latch
* starts set and both ramps at ground instead.
.ic v(xlatch.q)={vdd} v(xlatch.qb)=0 v(va)=0 v(vb)=0

* SUPPLY AND CONTROLS
vsupply supply 0 {vdd}
rsupply supply vdda 2
ven en_src 0 {vdd}
ren en_src en_core 10k
.func code_bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
vt0 t0 0 {vdd * code_bit(code, 0)}
vt1 t1 0 {vdd * code_bit(code, 1)}
vt2 t2 0 {vdd * code_bit(code, 2)}
vt3 t3 0 {vdd * code_bit(code, 3)}
vt4 t4 0 {vdd * code_bit(code, 4)}
vt5 t5 0 {vdd * code_bit(code, 5)}

* CORE WITH V_TH HELD
xbias vdda 0 en_core pbias pcas nbias ncas bias_ok odeum_bias
xramp vdda 0 en_core pbias pcas ph phb ir va vb vact odeum_ramp
xtrim ir 0 t0 t1 t2 t3 t4 t5 vr vdda odeum_trim
xota vr vact vth vdda 0 en_core bias_ok pbias pcas nbias ncas ph phb odeum_ota
xcompa va vth set vdda 0 en_core pbias odeum_comp
xcompb vb vth reset vdda 0 en_core pbias odeum_comp
xlatch set reset en_core bias_ok ph phb clk_raw vdda 0 odeum_latch
vhold vth_src 0 {vth_set}
vsense vth_src vth 0
cload clk_raw 0 10f

* WIRE LOADS, as in odeum_core
cw_pbias pbias 0 10f
cw_pcas pcas 0 8f
cw_ncas ncas 0 4f
cw_nbias nbias 0 4f
cw_ir ir 0 5f
cw_vr vr 0 5f
cw_vact vact 0 6f
cw_va va 0 4f
cw_vb vb 0 4f
cw_set set 0 3f
cw_reset reset 0 3f
cw_ph ph 0 6f
cw_phb phb 0 6f
cw_clk clk_raw 0 10f
cw_bias_ok bias_ok 0 10f

.control
set num_threads=1
save v(clk_raw) v(vact) v(vr) i(vsense)

* First point: V_TH from the string voltage of a short run
tran 2n 17u 0 2n
meas tran t_start when v(clk_raw)=0.9 rise=1 td=8u
meas tran t_end when v(clk_raw)=0.9 rise=5 td=8u
meas tran vr_first avg v(vr) from=t_start to=t_end
let vth_a = 1.85 * vr_first
set vth_a_value = $&vth_a
alterparam vth_set = $vth_a_value
reset
save v(clk_raw) v(vact) v(vr) i(vsense)
tran 2n 17u 0 2n
meas tran t_start when v(clk_raw)=0.9 rise=1 td=8u
meas tran t_end when v(clk_raw)=0.9 rise=5 td=8u
meas tran i_a avg i(vsense) from=t_start to=t_end
meas tran vact_a avg v(vact) from=t_start to=t_end
meas tran vr_a avg v(vr) from=t_start to=t_end
set i_a_value = $&i_a
let err_first = vact_a / vr_a - 1
set err_a_value = $&err_first
let vth_b = 1.02 * $vth_a_value
set vth_b_value = $&vth_b

* Second point 2% higher
alterparam vth_set = $vth_b_value
reset
save v(clk_raw) v(vact) v(vr) i(vsense)
tran 2n 17u 0 2n
meas tran t_start when v(clk_raw)=0.9 rise=1 td=8u
meas tran t_end when v(clk_raw)=0.9 rise=5 td=8u
meas tran i_b avg i(vsense) from=t_start to=t_end
meas tran vact_b avg v(vact) from=t_start to=t_end
meas tran vr_b avg v(vr) from=t_start to=t_end

* Lock metric at the zero of the mean output current
let ia = $i_a_value
let ib = i_b
let share = ia / (ia - ib)
let err_a = $err_a_value
let err_b = vact_b / vr_b - 1
let bal_err_pct = 100 * (err_a + share * (err_b - err_a))
let vth_lock = $vth_a_value + share * ($vth_b_value - $vth_a_value)
let vr_mv = 1000 * vr_b
let ia_na = 1e9 * ia
let ib_na = 1e9 * ib
print bal_err_pct vth_lock vr_mv share ia_na ib_na
.endc
.end
