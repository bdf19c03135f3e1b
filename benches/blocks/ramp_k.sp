odeum_ramp mirror ratio, ramp slope and VACT hand-over

* SUPPLY AND CELL CURRENT PROBE
vsupply supply 0 {vdd}
vcell supply vcell 0

* BIAS FROM DIODE-CONNECTED UNITS
* The PCAS diode is long and narrow so that the source composite keeps about 0.3 V.
ipbias pbias 0 pwl(0 100n 18.6u 100n 18.61u 0)
xpbias pbias pbias supply supply sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipcas pcas 0 pwl(0 100n 18.6u 100n 18.61u 0)
xpcas pcas pcas supply supply sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ENABLE AND PHASES
* Power-down until EN rises at 1 us, then reset while PK settles, six periods of 1 us
* from 12 us, reset from 18 us and power-down from 18.5 us.
* The last A phase lasts 0.95 us so that VA passes 0.45 V for the compliance figure.
ven ensrc 0 pwl(0 0 1u 0 1.002u {vdd} 18.5u {vdd} 18.502u 0)
ren ensrc en 10k
vph phsrc 0 pwl(0 0
+ 12.000u 0 12.001u {vdd} 12.500u {vdd} 12.501u 0
+ 13.000u 0 13.001u {vdd} 13.500u {vdd} 13.501u 0
+ 14.000u 0 14.001u {vdd} 14.500u {vdd} 14.501u 0
+ 15.000u 0 15.001u {vdd} 15.500u {vdd} 15.501u 0
+ 16.000u 0 16.001u {vdd} 16.500u {vdd} 16.501u 0
+ 17.000u 0 17.001u {vdd} 17.950u {vdd} 17.951u 0)
vphb phbsrc 0 pwl(0 0
+ 12.500u 0 12.501u {vdd} 13.000u {vdd} 13.001u 0
+ 13.500u 0 13.501u {vdd} 14.000u {vdd} 14.001u 0
+ 14.500u 0 14.501u {vdd} 15.000u {vdd} 15.001u 0
+ 15.500u 0 15.501u {vdd} 16.000u {vdd} 16.001u 0
+ 16.500u 0 16.501u {vdd} 17.000u {vdd} 17.001u 0
+ 17.950u 0 17.951u {vdd} 18.000u {vdd} 18.001u 0)
rph phsrc ph 1k
rphb phbsrc phb 1k
cph ph 0 5f
cphb phb 0 5f

* CELL
xdut vcell 0 en pbias pcas ph phb ir va vb vact odeum_ramp

* LOADS
* String of 400 kOhm, loop amplifier input on VACT, comparator inputs on VA and VB.
vir ir irres 0
xstring irres 0 0 sky130_fd_pr__res_high_po W=2 L=2450
cvact vact 0 30f
cva va 0 10f
cvb vb 0 10f

.control
set num_threads=1
save v(va) v(vb) v(vact) v(ph) v(phb) v(ir) v(pbias) i(vcell) i(vir) v(xdut.sel_a) v(xdut.sel_b) v(xdut.pk) v(xdut.steer)
save @m.xdut.xmkr1.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 20u 0 1n
let iramp = abs(@m.xdut.xmkr1.msky130_fd_pr__pfet_01v8[id])

* MIRROR RATIO, mid ramp of both phases
meas tran iramp_a avg iramp from=15.1u to=15.4u
meas tran istr_a avg i(vir) from=15.1u to=15.4u
meas tran iramp_b avg iramp from=15.6u to=15.9u
meas tran istr_b avg i(vir) from=15.6u to=15.9u
let k_ratio = 0.5 * (iramp_a / istr_a + iramp_b / istr_b)
let istring_ua = 1e6 * 0.5 * (istr_a + istr_b)
let icharge_ua = 1e6 * 0.5 * (iramp_a + iramp_b)
meas tran vtop avg v(ir) from=15.1u to=15.9u
let vtop_mv = 1e3 * vtop

* COMPLIANCE, ramp current at 0.45 V against 0.05 V of the same ramp
meas tran t_low when v(va)=0.05 rise=1 from=17u to=17.95u
meas tran t_high when v(va)=0.45 rise=1 from=17u to=17.95u
meas tran iramp_low find iramp at=t_low
meas tran iramp_high find iramp at=t_high
let k_droop_pct = 100 * (iramp_high / iramp_low - 1)

* SLOPE AND PEAK
meas tran t_lo when v(va)=0.05 rise=1 from=15u to=15.5u
meas tran t_hi when v(va)=0.25 rise=1 from=15u to=15.5u
let slope_v_per_us = 0.2 / (t_hi - t_lo) / 1e6
meas tran peak_a max v(va) from=15u to=15.51u
let vpeak_mv = 1e3 * peak_a
let cramp_pf = 1e12 * icharge_ua * 1e-6 / (slope_v_per_us * 1e6)

* HAND-OVER AT 15.5 us: VACT follows the fresh ramp B
meas tran vact_new find v(vact) at=15.52u
meas tran vb_new find v(vb) at=15.52u
let vact_start_mv = 1e3 * vact_new
let vact_offset_mv = 1e3 * (vact_new - vb_new)
meas tran t_phfall when v(ph)=0.9 fall=1 from=15.4u to=15.6u
meas tran t_selafall when v(xdut.sel_a)=0.9 fall=1 from=15.4u to=15.6u
meas tran t_selbrise when v(xdut.sel_b)=0.9 rise=1 from=15.4u to=15.6u
let hold_ns = 1e9 * (t_selafall - t_phfall)
let break_ns = 1e9 * (t_selbrise - t_selafall)
meas tran vact_open find v(vact) when v(xdut.sel_a)=0.9 fall=1 from=15.4u to=15.6u
let vact_open_mv = 1e3 * vact_open
let sel_both = 0.5 * (v(xdut.sel_a) + v(xdut.sel_b) - abs(v(xdut.sel_a) - v(xdut.sel_b)))
meas tran sel_overlap max sel_both from=12u to=18.4u

* HEADROOM AT PEAK
meas tran vsteer_peak find v(xdut.steer) at=15.49u
meas tran vpk find v(xdut.pk) at=15.49u

* WAKE: time from PBIAS settled (1 mV) to the string current settled (1%)
* Both are the last sample outside the band, taken from vectors so that nothing
* can keep a stale value.
meas tran pbias_final avg v(pbias) from=11u to=11.9u
meas tran istr_final avg i(vir) from=18.1u to=18.4u
let awake = time gt 1.001u and time lt 11.9u
let pbias_out = awake and (abs(v(pbias) - pbias_final) gt 1m)
let istr_out = awake and (abs(i(vir) / istr_final - 1) gt 0.01)
let pbias_settle_us = 1e6 * (vecmax(time * pbias_out) - 1u)
let pk_settle_us = 1e6 * (vecmax(time * istr_out) - 1u) - pbias_settle_us

* CURRENTS
meas tran icell_run avg i(vcell) from=14u to=16u
let iramp_ua = 1e6 * icell_run
meas tran icell_idle avg i(vcell) from=18.1u to=18.4u
meas tran iramp_idle avg iramp from=18.1u to=18.4u
let ilocal_ua = 1e6 * (icell_idle - istr_final - iramp_idle)
meas tran icell_pd avg i(vcell) from=19.5u to=20u
let ipd_na = 1e9 * icell_pd
meas tran vact_pd max v(vact) from=19.5u to=20u
meas tran va_pd max v(va) from=19.5u to=20u
meas tran vb_pd max v(vb) from=19.5u to=20u

print k_ratio istring_ua icharge_ua vtop_mv slope_v_per_us vpeak_mv cramp_pf
print vact_start_mv vact_offset_mv hold_ns break_ns vact_open_mv sel_overlap
print vsteer_peak vpk peak_a k_droop_pct
print pbias_settle_us pk_settle_us ilocal_ua
print iramp_ua ipd_na vact_pd va_pd vb_pd
.endc
.end
