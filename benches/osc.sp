odeum_core in lock at middle code
.include spice/odeum_core.spice
.include benches/include/core_at_code.spice
.param code=32
* The run ends once four periods after 11 us are in, at the slowest corner: 18 us up
* to code 32 (0.785 MHz at ss), 20.5 us above it (0.59 MHz at ss, code 63).
.param osc_stop={code > 32 ? 20.5e-6 : 18e-6}
.csparam osc_stop={osc_stop}
.param step_codes=0 t_up=1 t_down=2
.param en_start={vdd} t_en=100n

.include benches/include/near_lock.spice
* KLU takes a third or more off the CPU time of these transients against Sparse 1.3,
* ngspice's default. It breaks .noise, so the jitter deck keeps Sparse.
.options klu

.control
set num_threads=1
save v(clk_raw) v(vdda) v(xcore.vact) v(xcore.vr) v(xcore.vth) v(xcore.va) v(xcore.vb) i(vsupply)
* Stop once the fifth rising edge after 11 us is in, looking every 0.25 us from 14 us,
* so that the faster corners and codes end early. osc_stop stays the bound.
stop when time > 14u
tran 2n $&osc_stop 0 5n
let edges = 0
while edges < 5
  let last = length(time) - 1
  let rising = (v(clk_raw)[1,last] gt 0.9) * (v(clk_raw)[0,last-1] le 0.9) * (time[0,last-1] gt 11u)
  let edges = mean(rising) * length(rising)
  if time[last] >= $&osc_stop - 1n
    break
  end
  if edges < 5
    let next = time[last] + 0.25u
    delete all
    stop when time > $&next
    resume
  end
end
delete all

* Four whole periods once the loop has settled
meas tran t_start when v(clk_raw)=0.9 rise=1 td=11u
meas tran t_end when v(clk_raw)=0.9 rise=5 td=11u
let freq_mhz = 4 / (t_end - t_start) / 1e6
meas tran vact_avg avg v(xcore.vact) from=t_start to=t_end
meas tran vr_avg avg v(xcore.vr) from=t_start to=t_end
meas tran idd avg i(vsupply) from=t_start to=t_end
let lock_pct = 100 * (vact_avg - vr_avg) / vr_avg
let idd_ua = -idd * 1e6
print freq_mhz lock_pct idd_ua

* Phase balance: CLK_RAW duty and the VA and VB peaks over the same periods
meas tran clk_avg avg v(clk_raw) from=t_start to=t_end
meas tran vdda_avg avg v(vdda) from=t_start to=t_end
meas tran va_peak max v(xcore.va) from=t_start to=t_end
meas tran vb_peak max v(xcore.vb) from=t_start to=t_end
let duty_pct = 100 * clk_avg / vdda_avg
let peak_diff_pct = 200 * (va_peak - vb_peak) / (va_peak + vb_peak)
print duty_pct peak_diff_pct

* Last three periods for the datasheet plot. The run may stop before osc_stop, and
* linearize would pad the vectors out to it, so the points are written as simulated.
set wr_singlescale
wrdata osc_wave.txt v(xcore.va) v(xcore.vb) v(xcore.vth) v(xcore.vr) v(clk_raw)

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
