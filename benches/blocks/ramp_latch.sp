odeum_ramp and odeum_latch in a loop with a fixed threshold

* BENCH COMPARATOR
* PMOS pair, NMOS mirror and two inverters, out high when inp is above inn.
.subckt bench_comp inp inn out vpwr pbias
xt1 tail pbias vpwr vpwr sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 tail pbias vpwr vpwr sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 d1 inp tail vpwr sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 d2 inn tail vpwr sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 d2 d1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p o1 d2 vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1n o1 d2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p out o1 vpwr vpwr sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2n out o1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* SUPPLY
vsupply supply 0 {vdd}
vramp supply vramp 0
vlatch supply vlatch 0

* BIAS FROM DIODE-CONNECTED UNITS
ipbias pbias 0 100n
xpbias pbias pbias supply supply sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipcas pcas 0 100n
xpcas pcas pcas supply supply sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
vth vth 0 0.4

* ENABLE AND BIAS_OK
ven ensrc 0 {vdd}
vok oksrc 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensrc en 10k
rok oksrc bias_ok 10k

* CELLS
xramp vramp 0 en pbias pcas ph phb ir va vb vact odeum_ramp
xlatch s r en bias_ok ph phb clk vlatch 0 odeum_latch
xcompa va vth s supply pbias bench_comp
xcompb vb vth r supply pbias bench_comp

* LOADS
xstring ir 0 0 sky130_fd_pr__res_high_po W=2 L=2450
cvact vact 0 30f
cph ph 0 10f
cphb phb 0 10f
cclk clk 0 10f

.control
set num_threads=1
save v(va) v(vb) v(vact) v(ph) v(phb) v(clk) v(s) v(r) i(vramp) i(vlatch)
tran 1n 11u 0 2n

* FREQUENCY OVER FOUR PERIODS
meas tran t2 when v(clk)=0.9 rise=2
meas tran t6 when v(clk)=0.9 rise=6
let freq_mhz = 4 / (t6 - t2) / 1e6

* RAMPS
meas tran vact_avg avg v(vact) from=t2 to=t6
let vact_mean_mv = 1e3 * vact_avg
meas tran va_peak max v(va) from=t2 to=t6
meas tran vb_peak max v(vb) from=t2 to=t6
let va_peak_mv = 1e3 * va_peak
let vb_peak_mv = 1e3 * vb_peak
meas tran t_phfall when v(ph)=0.9 fall=1 from=t2
let duty_pct = 100 * (t_phfall - t2) * freq_mhz * 1e6
meas tran iramp avg i(vramp) from=t2 to=t6
meas tran ilatch avg i(vlatch) from=t2 to=t6
let iramp_ua = 1e6 * iramp
let ilatch_ua = 1e6 * ilatch

print freq_mhz vact_mean_mv va_peak_mv vb_peak_mv duty_pct iramp_ua ilatch_ua
.endc
.end
