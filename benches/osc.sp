odeum_core in lock at middle code
.include spice/odeum_core.spice
.include benches/include/core_at_code.spice
.param code=32
.param step_codes=0 t_up=1 t_down=2
.param en_start={vdd} t_en=100n

* START NEAR LOCK
* EN is high from the start, so the operating point has the bias settled and BIAS_OK
* high. V_TH starts at its lock value for the V_R of that point, and both ramps at ground.
.param vth_start=0.37
.ic v(xcore.vth)={vth_start} v(xcore.va)=0 v(xcore.vb)=0

.control
set num_threads=1
op
let vth_lock_guess = 1.85 * v(xcore.vr)
set vth_value = $&vth_lock_guess
alterparam vth_start = $vth_value
reset
save v(clk_raw) v(xcore.vact) v(xcore.vr) v(xcore.vth) v(xcore.va) v(xcore.vb) i(vsupply)
tran 2n 22u 0 2n

* Four whole periods once the loop has settled
meas tran t_start when v(clk_raw)=0.9 rise=1 td=14u
meas tran t_end when v(clk_raw)=0.9 rise=5 td=14u
let freq_mhz = 4 / (t_end - t_start) / 1e6
meas tran vact_avg avg v(xcore.vact) from=t_start to=t_end
meas tran vr_avg avg v(xcore.vr) from=t_start to=t_end
meas tran idd avg i(vsupply) from=t_start to=t_end
let lock_pct = 100 * (vact_avg - vr_avg) / vr_avg
let idd_ua = -idd * 1e6
print freq_mhz lock_pct idd_ua

* Last three periods for the datasheet plot
linearize v(xcore.va) v(xcore.vb) v(xcore.vth) v(xcore.vr) v(clk_raw)
set wr_singlescale
wrdata osc_wave.txt v(xcore.va) v(xcore.vb) v(xcore.vth) v(xcore.vr) v(clk_raw)

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
