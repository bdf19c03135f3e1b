odeum_core in lock at middle code
.include spice/odeum_core.spice
.include benches/include/core_at_code.spice
.param code=32
.param step_codes=0 t_up=1 t_down=2
.param en_start={vdd} t_en=100n

.include benches/include/near_lock.spice

.control
set num_threads=1
save v(clk_raw) v(xcore.vact) v(xcore.vr) v(xcore.vth) v(xcore.va) v(xcore.vb) i(vsupply)
* 24 us holds four periods after 14 us even at code 63, ss (0.59 MHz)
tran 2n 24u 0 5n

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
