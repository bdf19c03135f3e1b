odeum_core noise at a comparator decision, for the period jitter estimate
* The cells of one half period, frozen at the moment ramp A meets V_TH: the bias,
* the string at middle code, the ramp cell charging A, and comparator A.

* SUPPLY AND CONTROLS
vsupply vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 10k
vph ph_src 0 {vdd}
rph ph_src ph 10k
vphb phb_src 0 0
rphb phb_src phb 10k
vt5 t5_src 0 {vdd}
rt5 t5_src t5 10k
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k

xbias vdda 0 en pbias pcas nbias ncas bias_ok odeum_bias
xramp vdda 0 en pbias pcas ph phb ir va vb vact odeum_ramp
xtrim ir 0 t0 t1 t2 t3 t4 t5 vr vdda odeum_trim
xcomp va vth out vdda 0 en pbias odeum_comp
xcompb vb vth out_b vdda 0 en pbias odeum_comp
cout out 0 3f
cout_b out_b 0 3f
* The OTA input on VACT, as a gate load
cvact vact 0 30f

* RAMP A HELD AT THE DECISION
* The ramp current flows into vhold through a noiseless sense, so hsense gives it in V per uA.
lhold va va_sense 1n
vsense va_sense va_hold 0
vhold va_hold 0 dc 0.4 ac 0
hsense isense 0 vsense 1e6
* AC current for the capacitance of node A, off until the last analysis
iprobe 0 va dc 0 ac 0
vth vth 0 dc 0.4

.control
set num_threads=1
set wr_singlescale
* Each analysis opens a new plot, so results are carried in control variables.

* Operating point with V_TH at twice V_R
op
let v_r_op = v(vr)
let i_ramp_op = i(vsense)
let v_th_op = 2 * v(vr)
set v_r_value = $&v_r_op
set i_ramp_value = $&i_ramp_op
set v_th_value = $&v_th_op
alter vth dc = $v_th_value
alter vhold dc = $v_th_value

* Ramp current noise, first, so that its plots are noise1 and noise2
noise v(isense) vhold dec 20 1k 1g
setplot noise1
let i_density = onoise_spectrum / 1e6
wrdata jitter_current.txt i_density

* Trip point of comparator A
dc vhold 0 0.7 0.5m
meas dc v_trip when v(out)=0.9 rise=1
set v_trip_value = $&v_trip
alter vhold dc = $v_trip_value

* Comparator noise at its output, referred back through its DC gain
noise v(out) vhold dec 20 1k 1g
setplot noise4
set vn_out_value = $&onoise_total
alter vhold ac = 1
ac dec 5 1k 10k
let gain_low = abs(v(out)[0])
set gain_value = $&gain_low

alter vhold ac = 0

* Capacitance of node A, ramp capacitor and every load on it
alter lhold = 1e3
alter iprobe ac = 1
ac lin 1 100k 100k
let c_node = 1 / (2 * 3.141592653589793 * 1e5 * abs(v(va)))
set c_value = $&c_node

let v_r = $v_r_value
let vn_comp_uv = $vn_out_value / $gain_value * 1e6
let gain_db = 20 * log10($gain_value)
let i_ramp_ua = $i_ramp_value * 1e6
let c_ramp_pf = $c_value * 1e12
print v_r vn_comp_uv gain_db i_ramp_ua c_ramp_pf

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
