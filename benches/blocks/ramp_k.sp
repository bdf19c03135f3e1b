odeum_ramp mirror ratio, ramp slope and VACT hand-over

* SUPPLY AND CELL CURRENT PROBE
vsupply supply 0 {vdd}
vcell supply vcell 0

* BIAS FROM DIODE-CONNECTED UNITS
* The PCAS diode is long and narrow so that the source composite keeps about 0.3 V.
ipbias pbias 0 pwl(0 100n 8.6u 100n 8.61u 0)
xpbias pbias pbias supply supply sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipcas pcas 0 pwl(0 100n 8.6u 100n 8.61u 0)
xpcas pcas pcas supply supply sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ENABLE AND PHASES
* Reset until 2 us, six periods of 1 us, reset from 8 us, power-down from 8.5 us.
* EN is high at the operating point because PBIAS carries about 20 pF of gates.
ven ensrc 0 pwl(0 {vdd} 8.5u {vdd} 8.502u 0)
ren ensrc en 10k
vph phsrc 0 pwl(0 0
+ 2.000u 0 2.001u {vdd} 2.500u {vdd} 2.501u 0
+ 3.000u 0 3.001u {vdd} 3.500u {vdd} 3.501u 0
+ 4.000u 0 4.001u {vdd} 4.500u {vdd} 4.501u 0
+ 5.000u 0 5.001u {vdd} 5.500u {vdd} 5.501u 0
+ 6.000u 0 6.001u {vdd} 6.500u {vdd} 6.501u 0
+ 7.000u 0 7.001u {vdd} 7.500u {vdd} 7.501u 0)
vphb phbsrc 0 pwl(0 0
+ 2.500u 0 2.501u {vdd} 3.000u {vdd} 3.001u 0
+ 3.500u 0 3.501u {vdd} 4.000u {vdd} 4.001u 0
+ 4.500u 0 4.501u {vdd} 5.000u {vdd} 5.001u 0
+ 5.500u 0 5.501u {vdd} 6.000u {vdd} 6.001u 0
+ 6.500u 0 6.501u {vdd} 7.000u {vdd} 7.001u 0
+ 7.500u 0 7.501u {vdd} 8.000u {vdd} 8.001u 0)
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
save v(va) v(vb) v(vact) v(ph) v(phb) v(ir) i(vcell) i(vir) v(xdut.sel_a) v(xdut.sel_b) v(xdut.src_ramp) v(xdut.steer)
tran 0.5n 10u 0 1n

* MIRROR RATIO, mid ramp of both phases
meas tran icell_a avg i(vcell) from=5.1u to=5.4u
meas tran istr_a avg i(vir) from=5.1u to=5.4u
meas tran icell_b avg i(vcell) from=5.6u to=5.9u
meas tran istr_b avg i(vir) from=5.6u to=5.9u
let k_ratio = 0.5 * ((icell_a - istr_a) / istr_a + (icell_b - istr_b) / istr_b)
let istring_ua = 1e6 * 0.5 * (istr_a + istr_b)
let icharge_ua = 1e6 * 0.5 * (icell_a - istr_a + icell_b - istr_b)
let vr_mv = 1e3 * v(ir)[length(v(ir)) - 1]
meas tran vtop avg v(ir) from=5.1u to=5.9u
let vtop_mv = 1e3 * vtop

* SLOPE AND PEAK
meas tran t_lo when v(va)=0.05 rise=1 from=5u to=5.5u
meas tran t_hi when v(va)=0.25 rise=1 from=5u to=5.5u
let slope_v_per_us = 0.2 / (t_hi - t_lo) / 1e6
meas tran peak_a max v(va) from=5u to=5.51u
let vpeak_mv = 1e3 * peak_a
let cramp_pf = 1e12 * icharge_ua * 1e-6 / (slope_v_per_us * 1e6)

* HAND-OVER AT 5.5 us: VACT follows the fresh ramp B
meas tran vact_new find v(vact) at=5.52u
meas tran vb_new find v(vb) at=5.52u
let vact_start_mv = 1e3 * vact_new
let vact_offset_mv = 1e3 * (vact_new - vb_new)
meas tran t_phfall when v(ph)=0.9 fall=1 from=5.4u to=5.6u
meas tran t_selafall when v(xdut.sel_a)=0.9 fall=1 from=5.4u to=5.6u
meas tran t_selbrise when v(xdut.sel_b)=0.9 rise=1 from=5.4u to=5.6u
let hold_ns = 1e9 * (t_selafall - t_phfall)
let break_ns = 1e9 * (t_selbrise - t_selafall)
meas tran vact_open find v(vact) when v(xdut.sel_a)=0.9 fall=1 from=5.4u to=5.6u
let vact_open_mv = 1e3 * vact_open
let sel_both = 0.5 * (v(xdut.sel_a) + v(xdut.sel_b) - abs(v(xdut.sel_a) - v(xdut.sel_b)))
meas tran sel_overlap max sel_both from=2u to=8.4u

* HEADROOM AT PEAK
meas tran vsrc_peak find v(xdut.src_ramp) at=5.49u
meas tran vsteer_peak find v(xdut.steer) at=5.49u

* CURRENTS
meas tran icell_run avg i(vcell) from=4u to=7u
let iramp_ua = 1e6 * icell_run
meas tran icell_pd avg i(vcell) from=9.5u to=10u
let ipd_na = 1e9 * icell_pd
meas tran vact_pd max v(vact) from=9.5u to=10u
meas tran va_pd max v(va) from=9.5u to=10u
meas tran vb_pd max v(vb) from=9.5u to=10u

print k_ratio istring_ua icharge_ua vtop_mv slope_v_per_us vpeak_mv cramp_pf
print vact_start_mv vact_offset_mv hold_ns break_ns vact_open_mv sel_overlap
print vsrc_peak vsteer_peak peak_a

print iramp_ua ipd_na vact_pd va_pd vb_pd
.endc
.end
