odeum_core in lock at middle code
.include spice/odeum_core.spice

* SUPPLY AND CONTROLS
vsupply supply 0 {vdd}
rsupply supply vdda 2
ven en_src 0 pwl(0 0 100n 0 110n {vdd})
ren en_src en_core 10k
* Code 32: T5 high, the rest low
vcode_hi code_hi 0 {vdd}
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k
rt5 t5 code_hi 10k

xcore vdda 0 en_core t0 t1 t2 t3 t4 t5 clk_raw bias_ok odeum_core
* Sequencer clock input
cload clk_raw 0 10f

.control
set num_threads=1
save v(clk_raw) v(xcore.vact) v(xcore.vr) v(xcore.vth) v(xcore.va) v(xcore.vb) i(vsupply) v(bias_ok)
tran 2n 45u 0 2n

* Ten whole periods after the loop has settled
meas tran t_start when v(clk_raw)=0.9 rise=1 td=30u
meas tran t_end when v(clk_raw)=0.9 rise=11 td=30u
let freq_mhz = 10 / (t_end - t_start) / 1e6
meas tran vact_avg avg v(xcore.vact) from=t_start to=t_end
meas tran vr_avg avg v(xcore.vr) from=t_start to=t_end
meas tran idd avg i(vsupply) from=t_start to=t_end
let lock_pct = 100 * (vact_avg - vr_avg) / vr_avg
let idd_ua = -idd * 1e6
print freq_mhz lock_pct idd_ua
.endc
.end
