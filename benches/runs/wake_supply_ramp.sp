odeum_wake powered up with EN tied high through a 50 us supply ramp
.include spice/odeum_core.spice
.include spice/odeum_wake.spice
.include build/odeum_seq.spice

* SUPPLIES RAMPING TOGETHER
vsupply_a supply_a 0 pwl(0 0 50u {vdd})
rsupply_a supply_a vdda 2
vsupply_d supply_d 0 pwl(0 0 50u {vdd})
rsupply_d supply_d vddd 2

* EN tied to the digital supply
ren vddd en 10k
vt5 t5_src 0 pwl(0 0 50u {vdd})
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
save v(vddd) v(ready) v(clk_out) v(xmacro.clk_raw) v(xmacro.bias_ok)
tran 5n 90u 0 5n

meas tran t_supply when v(vddd)=1.62 rise=1
meas tran t_bias_ok when v(xmacro.bias_ok)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_first_clk when v(clk_out)=0.9 rise=1
let ready_after_supply_us = (t_ready - t_supply) * 1e6
let clk_after_ready_ns = (t_first_clk - t_ready) * 1e9

* CLK_RAW edges from BIAS_OK to READY: the sequencer must count N + 2 = 13
meas tran edges_at_ready when v(xmacro.clk_raw)=0.9 rise=13 td=t_bias_ok
let edge13_minus_ready_ns = (edges_at_ready - t_ready) * 1e9
meas tran ready_max_before max v(ready) from=0 to=t_bias_ok
print ready_after_supply_us clk_after_ready_ns edge13_minus_ready_ns ready_max_before
.endc
.end
