odeum_core frequency drift against 27 C and 1.8 V, middle code
.include spice/odeum_core.spice
.include benches/include/core_at_code.spice
.param code=32
.param step_codes=0 t_up=1 t_down=2

.control
set num_threads=1
save v(clk_raw)

* Condition of the run
tran 2n 40u 0 2n
meas tran t_start when v(clk_raw)=0.9 rise=1 td=25u
meas tran t_end when v(clk_raw)=0.9 rise=11 td=25u
let freq_condition = 10 / (t_end - t_start)
* The reset below opens a new plot, so the result is carried in a control variable.
set freq_condition_value = $&freq_condition

* Reference at 27 C and 1.8 V
* The temperature must be set after the reset, which restores the deck's own.
alterparam vdd=1.8
reset
option temp=27
tran 2n 40u 0 2n
meas tran t_start_ref when v(clk_raw)=0.9 rise=1 td=25u
meas tran t_end_ref when v(clk_raw)=0.9 rise=11 td=25u
let freq_reference = 10 / (t_end_ref - t_start_ref)

let drift_pct = 100 * ($freq_condition_value / freq_reference - 1)
let freq_condition_mhz = $freq_condition_value / 1e6
let freq_reference_mhz = freq_reference / 1e6
print drift_pct freq_condition_mhz freq_reference_mhz
.endc
.end
