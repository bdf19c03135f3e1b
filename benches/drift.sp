odeum_core frequency drift against 27 C and 1.8 V, middle code
.include spice/odeum_core.spice
.include benches/include/core_at_code.spice
.param code=32
.param step_codes=0 t_up=1 t_down=2
.param en_start={vdd} t_en=100n

.include benches/include/near_lock.spice

.control
set num_threads=1

* Condition of the run
save v(clk_raw)
tran 2n 18.5u 0 5n
meas tran t_start when v(clk_raw)=0.9 rise=1 td=11u
meas tran t_end when v(clk_raw)=0.9 rise=5 td=11u
let freq_condition = 4 / (t_end - t_start)
* The resets below open new plots, so the result is carried in a control variable.
set freq_condition_value = $&freq_condition
rusage

* Reference at 27 C and 1.8 V
* The reset restores the deck's own temperature, so it is set again after it.
alterparam vdd=1.8
reset
option temp=27
save v(clk_raw)
tran 2n 18.5u 0 5n
meas tran t_start_ref when v(clk_raw)=0.9 rise=1 td=11u
meas tran t_end_ref when v(clk_raw)=0.9 rise=5 td=11u
let freq_reference = 4 / (t_end_ref - t_start_ref)

let drift_pct = 100 * ($freq_condition_value / freq_reference - 1)
let freq_condition_mhz = $freq_condition_value / 1e6
let freq_reference_mhz = freq_reference / 1e6
print drift_pct freq_condition_mhz freq_reference_mhz

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
