odeum_wake from enable to ready at middle code
.include spice/odeum_core.spice
.include spice/odeum_wake.spice
.include build/odeum_seq.spice

* SUPPLIES
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 2
vsupply_d supply_d 0 {vdd}
rsupply_d supply_d vddd 2

* CONTROLS
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_src en 10k
.param code=32
* Code 63 at ss needs 46 us for ten settled cycles from 25 us
.param t_stop=40u
.csparam t_stop={t_stop}
.func code_bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
vt0 t0_src 0 {vdd * code_bit(code, 0)}
rt0 t0_src t0 10k
vt1 t1_src 0 {vdd * code_bit(code, 1)}
rt1 t1_src t1 10k
vt2 t2_src 0 {vdd * code_bit(code, 2)}
rt2 t2_src t2 10k
vt3 t3_src 0 {vdd * code_bit(code, 3)}
rt3 t3_src t3 10k
vt4 t4_src 0 {vdd * code_bit(code, 4)}
rt4 t4_src t4 10k
vt5 t5_src 0 {vdd * code_bit(code, 5)}
rt5 t5_src t5 10k

xmacro vdda vddd 0 en t0 t1 t2 t3 t4 t5 clk_out ready odeum_wake
* Clock and ready loads in the microcontroller
cclk clk_out 0 20f
cready ready 0 10f

.options klu

.control
set num_threads=1
save v(en) v(ready) v(clk_out) v(xmacro.clk_raw) v(xmacro.bias_ok) v(xmacro.en_core) i(vsupply_a) i(vsupply_d)
* Stop once the eleventh rising edge of CLK_OUT after 25 us is in, looking every
* 0.25 us from 31 us. t_stop stays the bound.
stop when time > 31u
tran 2n $&t_stop 0 2n
let edges = 0
while edges < 11
  let last = length(time) - 1
  let rising = (v(clk_out)[1,last] gt 0.9) * (v(clk_out)[0,last-1] le 0.9) * (time[0,last-1] gt 25u)
  let edges = mean(rising) * length(rising)
  if time[last] >= $&t_stop - 1n
    break
  end
  if edges < 11
    let next = time[last] + 0.25u
    delete all
    stop when time > $&next
    resume
  end
end
delete all

meas tran t_en when v(en)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
let ready_us = (t_ready - t_en) * 1e6

* First clock cycle after ready against ten settled cycles at the end
meas tran t_first when v(clk_out)=0.9 rise=1
meas tran t_second when v(clk_out)=0.9 rise=2
meas tran t_start when v(clk_out)=0.9 rise=1 td=25u
meas tran t_end when v(clk_out)=0.9 rise=11 td=25u
let f_first = 1 / (t_second - t_first)
let f_settled = 10 / (t_end - t_start)
let ferr_pct = 100 * (f_first / f_settled - 1)

meas tran ia avg i(vsupply_a) from=t_start to=t_end
meas tran id avg i(vsupply_d) from=t_start to=t_end
let idd_ua = -(ia + id) * 1e6
let idd_analog_ua = -ia * 1e6
let idd_seq_ua = -id * 1e6
let f_settled_mhz = f_settled / 1e6
print ready_us ferr_pct idd_ua idd_analog_ua idd_seq_ua f_settled_mhz

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
