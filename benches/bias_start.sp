odeum_bias start-up from an EN step and from a slow supply ramp

* CORE LOAD ON PBIAS
.subckt pbias_load pbias supply
X1 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X2 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X3 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X4 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X5 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X6 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X7 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X8 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X9 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X10 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X11 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X12 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X13 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X14 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X15 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X16 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X17 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X18 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X19 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
X20 load pbias supply supply sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Rload load 0 250k
.ends

* UNIT CURRENT METER, DRAIN AT 0.5 V
.subckt unit_meter pbias supply drain
Xunit drain pbias supply supply sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* EN STEP
Va sa 0 {vdd}
Vcell sa cella 0
Ven ens 0 pwl(0 0 20u 0 20.01u {vdd})
Ren ens ena 10k
xa cella 0 ena pbias_a pcas_a nbias_a ncas_a ok_a odeum_bias
xla pbias_a sa pbias_load
xma pbias_a sa ua unit_meter
Vua ua 0 0.5

* CASCODE CHECKS ON THE EN-STEP COPY
Xpu pc_s pbias_a sa sa sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xpc pc_d pcas_a pc_s sa sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Vpc pc_d 0 {vdd - 0.6}
Xns nc_s nbias_a 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xnc nc_d ncas_a nc_s 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Vnc nc_d 0 0.5

* LOW-VOLTAGE SINK OF THE LOOP AMPLIFIER, TWO UNITS THROUGH 2/2 OVER 2/2
Xsk1 sk_d pbias_a sa sa sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xsk2 sk_d pbias_a sa sa sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xskc sk_d ncas_a sk_s 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xskb sk_s sk_d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* SUPPLY RAMP WITH EN HIGH
Vb sb 0 pwl(0 0 100u {vdd})
Venb sb enb_pin_drive 0
Renb enb_pin_drive enb 10k
xb sb 0 enb pbias_b pcas_b nbias_b ncas_b ok_b odeum_bias
xlb pbias_b sb pbias_load
xmb pbias_b sb ub unit_meter
Vub ub 0 0.5

* COLLAPSE WITH EN HIGH: PBIAS HELD AT VDD FROM 60 TO 62 US
Vc sc 0 {vdd}
Vcen sc enc_drive 0
Rcen enc_drive enc 10k
xc sc 0 enc pbias_c pcas_c nbias_c ncas_c ok_c odeum_bias
xlc pbias_c sc pbias_load
xmc pbias_c sc uc unit_meter
Vuc uc 0 0.5
Vkill kill 0 pwl(0 0 60u 0 60.01u 1 62u 1 62.01u 0)
Skill sc pbias_c kill 0 kill_switch
Skilln nbias_c 0 kill 0 kill_switch
.model kill_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

* DETECTOR TRIP SWEEP
* Six extra diode units on PBIAS hold the current near 0.23 of final, and a series PMOS
* cuts them off from 30 to 135 us. Its gate follows PBIAS, so the sweep is equally slow
* at every corner.
Vd sd 0 {vdd}
Vden dens 0 pwl(0 0 5u 0 5.01u {vdd})
Rden dens end 10k
xd sd 0 end pbias_d pcas_d nbias_d ncas_d ok_d odeum_bias
xld pbias_d sd pbias_load
xmd pbias_d sd ud unit_meter
Vud ud 0 0.5
Xx1 xn pbias_d sd sd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xx2 xn pbias_d sd sd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xx3 xn pbias_d sd sd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xx4 xn pbias_d sd sd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xx5 xn pbias_d sd sd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xx6 xn pbias_d sd sd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xxs pbias_d xg xn sd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Vxg xgs pbias_d pwl(0 -0.3 30u -0.3 135u 0.2)
Rxg xgs xg 10k

.options klu

.control
set num_threads=1
save v(sa) v(sb) v(ok_a) v(ok_b) v(ok_c) v(ok_d) v(xd.det) i(vud) v(pbias_a) v(pcas_a) v(nbias_a) v(ncas_a) v(pc_s) v(nc_s) v(sk_s) i(vcell) i(vua) i(vub) i(vuc) i(vpc) i(vnc)
tran 10n 150u 0 20n
let ia = abs(i(vua))
let ib = abs(i(vub))
let ic = abs(i(vuc))
let id = abs(i(vud))

* SETTLING: LAST SAMPLE OUTSIDE 10% OF THE FINAL CURRENT
let tvec = time
let window = tvec le 148u

* BIAS_OK TIMES ARE TAKEN AS THE LAST SAMPLE BELOW HALF SUPPLY, SO A BIAS_OK THAT
* NEVER RISES, OR FALLS AGAIN, READS AS A LATE TIME AND NOT AS A MISSING MEASURE
let half = v(sa)[0] / 2

* EN STEP
meas tran ia_final find ia at=148u
let bad_a = (abs(ia / ia_final - 1) gt 0.1) * window
let settle_a_us = (vecmax(tvec * bad_a) - 20u) * 1e6
let tok_a = vecmax(tvec * (v(ok_a) lt half) * window)
let ok_a_us = (tok_a - 20u) * 1e6

* SUPPLY RAMP
meas tran ib_final find ib at=148u
let bad_b = (abs(ib / ib_final - 1) gt 0.1) * window
meas tran t162 when v(sb)=1.62 rise=1
let start_b_us = (vecmax(tvec * bad_b) - t162) * 1e6
let tok_b = vecmax(tvec * (v(ok_b) lt half) * window)
let ok_b_us = (tok_b - t162) * 1e6

* COLLAPSE AND RESTART
meas tran ic_final find ic at=148u
let bad_c = (abs(ic / ic_final - 1) gt 0.1) * window
let restart_us = (vecmax(tvec * bad_c) - 62u) * 1e6
let low_c = v(ok_c) lt half
let before = tvec lt 60u
let after = (tvec ge 60u) * window
let tokc_on = vecmax(tvec * low_c * before)
let tokc_rise = vecmax(tvec * low_c * after)
let tokc_fall = vecmin(tvec * low_c * after + 1 * (1 - low_c * after))
meas tran ic_dead find ic at=61.9u
let ok_on_us = tokc_on * 1e6
let restart_ok_us = (tokc_rise - 62u) * 1e6
let collapse_ok_drop_us = (tokc_fall - 60u) * 1e6

* DETECTOR TRIP: HIGHEST CURRENT OF THE SWEEP AT WHICH DET STILL READS LOW CURRENT
meas tran id_final find id at=148u
meas tran id_sweep find id at=30u
let sweep = (tvec ge 30u) * window
let trip_ratio = vecmax(id * (v(xd.det) gt half) * sweep) / id_final
let sweep_start_ratio = id_sweep / id_final
let tok_d = vecmax(tvec * (v(ok_d) lt half) * window)
let ok_sweep_end_us = (148u - tok_d) * 1e6
let collapse_na = ic_dead * 1e9

* CURRENTS AND LEVELS
meas tran pd_avg avg i(vcell) from=10u to=19u
meas tran run_avg avg i(vcell) from=120u to=148u
meas tran okpd_max max v(ok_a) from=1u to=20u
meas tran okramp_max max v(ok_b) from=1u to=t162
meas tran pcas_v find v(pcas_a) at=148u
meas tran nbias_v find v(nbias_a) at=148u
meas tran ncas_v find v(ncas_a) at=148u
meas tran unit_vds find v(pc_s) at=148u
meas tran ncas_drain_v find v(sk_s) at=148u
meas tran icas find i(vpc) at=148u
meas tran incas find i(vnc) at=148u
meas tran ia_ok find ia at=tok_a
meas tran ib_ok find ib at=tok_b
let ok_en_ratio = ia_ok / ia_final
let ok_ramp_ratio = ib_ok / ib_final
let start_us = max(settle_a_us, start_b_us)
let ok_us = max(max(ok_a_us, ok_b_us), ok_on_us)
let bias_ua = run_avg * 1e6
let pd_na = pd_avg * 1e9
let iunit_na = ia_final * 1e9
meas tran sa_v find v(sa) at=148u
let unit_vds_v = sa_v - unit_vds
let cas_err_pct = (abs(icas) / ia_final - 1) * 100
let ncas_err_pct = (abs(incas) / ia_final - 1) * 100
echo "start_us = $&start_us"
echo "start_en_us = $&settle_a_us"
echo "start_ramp_us = $&start_b_us"
echo "settle_en_us = $&settle_a_us"
echo "ok_us = $&ok_us"
echo "ok_en_us = $&ok_a_us"
echo "ok_ramp_us = $&ok_b_us"
echo "ok_en_ratio = $&ok_en_ratio"
echo "ok_ramp_ratio = $&ok_ramp_ratio"
echo "restart_us = $&restart_us"
echo "ok_on_us = $&ok_on_us"
echo "restart_ok_us = $&restart_ok_us"
echo "trip_ratio = $&trip_ratio"
echo "sweep_start_ratio = $&sweep_start_ratio"
echo "ok_sweep_end_us = $&ok_sweep_end_us"
echo "collapse_ok_drop_us = $&collapse_ok_drop_us"
echo "collapse_na = $&collapse_na"
echo "bias_ua = $&bias_ua"
echo "pd_na = $&pd_na"
echo "iunit_na = $&iunit_na"
echo "ok_pd_max_v = $&okpd_max"
echo "ok_ramp_max_v = $&okramp_max"
echo "pcas_v = $&pcas_v"
echo "unit_vds_v = $&unit_vds_v"
echo "cas_err_pct = $&cas_err_pct"
echo "nbias_v = $&nbias_v"
echo "ncas_v = $&ncas_v"
echo "ncas_drain_v = $&ncas_drain_v"
echo "ncas_err_pct = $&ncas_err_pct"

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
