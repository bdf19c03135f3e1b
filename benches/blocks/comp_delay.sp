comparator delay on a ramp at two thresholds

* SUPPLY AND BIAS
vsupa supa 0 {vdd}
vsupb supb 0 {vdd}
vsup sup 0 {vdd}
ven en_src 0 pwl(0 0 0.2u 0 0.21u {vdd} 3.2u {vdd} 3.21u 0)
ren en_src en 1k
xmpb pbias pbias sup sup sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb pbias 0 100n

* RAMPS
* The ramp capacitors are charged from a stiff source through 1 kOhm, then reset with a 5 ns edge.
vramp ramp_src 0 pwl(0 0 1.8u 0 2.5u 0.56 2.505u 0)
rra ramp_src rampa 1k
cra rampa 0 0.62p
rrb ramp_src rampb 1k
crb rampb 0 0.62p

* THRESHOLDS
vtha tha_src 0 0.40
rtha tha_src tha 100k
ctha tha 0 2p
vthb thb_src 0 0.25
rthb thb_src thb 100k
cthb thb 0 2p

* COMPARATORS
xa rampa tha outa supa 0 en pbias odeum_comp
xb rampb thb outb supb 0 en pbias odeum_comp

* LATCH INPUT LOADS
xmla_n nla outa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmla_p nla outa sup sup sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlb_n nlb outb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlb_p nlb outb sup sup sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(supa) v(rampa) v(rampb) v(tha) v(thb) v(outa) v(outb) i(vsupa) i(vsupb)
tran 0.5n 6u
let half_supply = 0.5 * v(supa)[0]
meas tran t_cross_a when v(rampa)=v(tha) rise=1 from=1.8u
meas tran t_out_a when v(outa)=$&half_supply rise=1 from=1.8u
meas tran t_cross_b when v(rampb)=v(thb) rise=1 from=1.8u
meas tran t_out_b when v(outb)=$&half_supply rise=1 from=1.8u
meas tran i_run_a avg i(vsupa) from=1.8u to=2.8u
meas tran i_run_b avg i(vsupb) from=1.8u to=2.8u
meas tran i_pd_a avg i(vsupa) from=5u to=6u
meas tran i_pd_b avg i(vsupb) from=5u to=6u
meas tran v_out_pd max v(outa) from=5u to=6u
let delay_ns_040 = (t_out_a - t_cross_a) * 1e9
let delay_ns_025 = (t_out_b - t_cross_b) * 1e9
let icomp_ua_040 = -i_run_a * 1e6
let icomp_ua_025 = -i_run_b * 1e6
let ipd_na = -(i_pd_a + i_pd_b) * 0.5e9
echo "delay_ns_040 = $&delay_ns_040"
echo "delay_ns_025 = $&delay_ns_025"
echo "icomp_ua_040 = $&icomp_ua_040"
echo "icomp_ua_025 = $&icomp_ua_025"
echo "ipd_na = $&ipd_na"
echo "out_pd_v = $&v_out_pd"
.endc
.end
