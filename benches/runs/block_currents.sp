odeum_core supply current of each cell in lock at middle code
.include build/runs/odeum_core_split.spice

vsupply supply 0 {vdd}
rsupply supply vdda 2
vbias vdda vdd_bias 0
vramp vdda vdd_ramp 0
vtrim vdda vdd_trim 0
vota vdda vdd_ota 0
vcompa vdda vdd_compa 0
vcompb vdda vdd_compb 0
vlatch vdda vdd_latch 0

ven en_src 0 pwl(0 0 100n 0 110n {vdd})
ren en_src en_core 10k
vt5 t5_src 0 {vdd}
rt5 t5_src t5 10k
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k

xcore vdda 0 en_core t0 t1 t2 t3 t4 t5 clk_raw bias_ok
+ vdd_bias vdd_ramp vdd_trim vdd_ota vdd_compa vdd_compb vdd_latch odeum_core_split
cload clk_raw 0 10f

.control
set num_threads=1
save v(clk_raw) i(vsupply) i(vbias) i(vramp) i(vtrim) i(vota) i(vcompa) i(vcompb) i(vlatch)
tran 2n 30u 0 2n
meas tran t_start when v(clk_raw)=0.9 rise=1 td=20u
meas tran t_end when v(clk_raw)=0.9 rise=6 td=20u
meas tran i_total avg i(vsupply) from=t_start to=t_end
meas tran i_bias avg i(vbias) from=t_start to=t_end
meas tran i_ramp avg i(vramp) from=t_start to=t_end
meas tran i_trim avg i(vtrim) from=t_start to=t_end
meas tran i_ota avg i(vota) from=t_start to=t_end
meas tran i_compa avg i(vcompa) from=t_start to=t_end
meas tran i_compb avg i(vcompb) from=t_start to=t_end
meas tran i_latch avg i(vlatch) from=t_start to=t_end
let total_ua = -i_total * 1e6
let bias_ua = i_bias * 1e6
let ramp_ua = i_ramp * 1e6
let trim_ua = i_trim * 1e6
let ota_ua = i_ota * 1e6
let comparators_ua = (i_compa + i_compb) * 1e6
let latch_ua = i_latch * 1e6
print total_ua bias_ua ramp_ua trim_ua ota_ua comparators_ua latch_ua
.endc
.end
