odeum_wake with EN falling after ready
.include spice/odeum_core.spice
.include spice/odeum_wake.spice
.include build/odeum_seq.spice

* SUPPLIES
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 2
vsupply_d supply_d 0 {vdd}
rsupply_d supply_d vddd 2

* CONTROLS
* t_fall is set by the run script to a high or a low phase after ready
.param t_fall=30u
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd} {t_fall} {vdd} {t_fall + 10n} 0)
ren en_src en 10k
vt5 t5_src 0 {vdd}
rt5 t5_src t5 10k
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k

xmacro vdda vddd 0 en t0 t1 t2 t3 t4 t5 clk_out ready odeum_wake
cclk clk_out 0 20f
cready ready 0 10f

.control
set num_threads=1
save v(en) v(ready) v(clk_out) v(xmacro.clk_raw) v(xmacro.en_core)
tran 2n 42u 0 2n

* Last CLK_OUT pulse against the raw period
meas tran t_last_rise when v(clk_out)=0.9 rise=LAST
meas tran t_last_fall when v(clk_out)=0.9 fall=LAST
meas tran t_raw_rise when v(xmacro.clk_raw)=0.9 rise=1 td=25u
meas tran t_raw_next when v(xmacro.clk_raw)=0.9 rise=2 td=25u
let last_pulse_pct = 100 * (t_last_fall - t_last_rise) / (t_raw_next - t_raw_rise)
meas tran t_ready_fall when v(ready)=0.9 fall=1
meas tran t_core_off when v(xmacro.en_core)=0.9 fall=1

* CLK_OUT pulses that start after EN falls, and the time until the core powers down
meas tran t_en_fall when v(en)=0.9 fall=1
let last = length(time) - 1
let rising = (v(clk_out)[1,last] gt 0.9) * (v(clk_out)[0,last-1] le 0.9) * (time[1,last] gt t_en_fall)
let pulses_after_en = mean(rising) * length(rising)
let core_off_after_en_us = (t_core_off - t_en_fall) * 1e6
let ready_fall_after_clk_ns = (t_ready_fall - t_last_fall) * 1e9
let core_off_after_ready_ns = (t_core_off - t_ready_fall) * 1e9
* The last falling edge is still settling when READY falls, so look from 5 ns later
let t_after = t_ready_fall + 5e-9
meas tran clk_after_off max v(clk_out) from=t_after to=42u
print last_pulse_pct ready_fall_after_clk_ns core_off_after_ready_ns clk_after_off pulses_after_en core_off_after_en_us
.endc
.end
