odeum_ramp ramp linearity at the highest trim code, with the core's loads as kit devices

.param vth_mid=0.37 code63=1.36 margin=1.1

* SUPPLY AND ENABLE
vsupply supply 0 {vdd}
vcell supply vcell 0
ven en_src 0 pwl(0 0 200n 0 210n {vdd})
ren en_src en 10k

* BIAS
* Loads and bias are kit devices with the sizes of the core's cells, because a row of
* a drawn cell runs on extracted netlists only and the other cells have no layout yet.
* The diode units of odeum_bias get a current that follows absolute temperature, as
* the beta multiplier's does.
xpbias pbias pbias supply supply sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
bpbias pbias 0 i = 100n * (temper + 273.15) / 300.15
xpcas pcas pcas supply supply sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
bpcas pcas 0 i = 100n * (temper + 273.15) / 300.15

* PHASES
* Reset while PK settles, then each ramp runs until it passes the highest peak by
* 60 mV, as the loop's comparators would end it. Fixed half periods let the fast
* corners drive a ramp past the steering switch's limit near 0.8 V.
bstate ph_state 0 v = time < 12u ? {vdd} : (v(va) > v(vtop) ? 0 : (v(vb) > v(vtop) ? {vdd} : (v(ph_held) > {vdd / 2} ? {vdd} : 0)))
rhold ph_state ph_held 1k
chold ph_held 0 1f
bph ph_src 0 v = time < 12u ? 0 : v(ph_held)
bphb phb_src 0 v = time < 12u ? 0 : {vdd} - v(ph_held)
rph ph_src ph 1k
rphb phb_src phb 1k
cph ph 0 5f
cphb phb 0 5f

* CELL
xdut vcell 0 en pbias pcas ph phb ir va vb vact odeum_ramp

* STRING
* The whole res_high_po string of odeum_trim (3097.64 um at W 2) with its wire load.
* At code 63 the tap tree takes V_R from the top, through six switches.
xstring ir 0 0 sky130_fd_pr__res_high_po W=2 L=3097.64
cir ir 0 5f
rtap ir vr 30k
cvr vr 0 5f

* LOOP AMPLIFIER INPUT ON VACT
* Input switch, chopper and PMOS pair of odeum_ota (two units a side), with its
* cascoded tail from PBIAS.
xsi vact supply inni 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xka1 g1 ph vr 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xka2 g2 ph inni 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkb1 g2 phb vr 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkb2 g1 phb inni 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xotail1 otailc pbias supply supply sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xotail2 otailc pbias supply supply sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xocas1 otail pcas otailc supply sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xocas2 otail pcas otailc supply sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo1a ox1 g1 otail otail sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo1b ox1 g1 otail otail sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2a ox2 g2 otail otail sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2b ox2 g2 otail otail sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xol1 ox1 ox1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xol2 ox2 ox2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR INPUTS ON VA AND VB
* The input pair of odeum_comp (two 1/0.5 units a side, three 2/4 tail units),
* the other input held above the measured range so each stays in the state it
* holds before it trips.
.subckt comp_input inp inn vpwr pbias
xt1 tail pbias vpwr vpwr sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 tail pbias vpwr vpwr sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 tail pbias vpwr vpwr sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1a xa inp tail tail sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b xa inp tail tail sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2a xb inn tail tail sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b xb inn tail tail sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla xa xa 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb xb xa 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
vref ref_src 0 0.9
rref ref_src ref 100k
xcompa va ref supply pbias comp_input
xcompb vb ref supply pbias comp_input

* MEASUREMENT LEVEL
* The highest peak: V_TH at middle code times the string's span at code 63, with
* margin, scaled with absolute temperature.
bhigh vhigh 0 v = vth_mid * code63 * margin * (temper + 273.15) / 300.15
btop vtop 0 v = v(vhigh) + 0.06

.control
set num_threads=1
save v(va) v(vb) v(vhigh) v(ph) v(phb) i(vcell)
tran 1n 17u 0 1n

meas tran v_high find v(vhigh) at=1u
let v_peak_mv = 1e3 * v_high

* SLOPES NEAR RESET AND NEAR THE PEAK, second A and B ramps
* Bands of 20 mV: the select hand-over to VACT lands near 0.03 V and would tilt a
* wider band at reset.
meas tran t_a2 when v(ph)=0.9 rise=2
meas tran t_b2 when v(phb)=0.9 rise=2
meas tran t_end when v(ph)=0.9 rise=3
meas tran ta_lo when v(va)=0.04 rise=1 from=t_a2
meas tran ta_hi when v(va)=0.06 rise=1 from=t_a2
meas tran ta_top_lo when v(va)=v_high-0.01 rise=1 from=t_a2
meas tran ta_top_hi when v(va)=v_high+0.01 rise=1 from=t_a2
meas tran tb_lo when v(vb)=0.04 rise=1 from=t_b2
meas tran tb_hi when v(vb)=0.06 rise=1 from=t_b2
meas tran tb_top_lo when v(vb)=v_high-0.01 rise=1 from=t_b2
meas tran tb_top_hi when v(vb)=v_high+0.01 rise=1 from=t_b2
let slope_a_v_per_us = 0.02 / (ta_hi - ta_lo) / 1e6
let slope_b_v_per_us = 0.02 / (tb_hi - tb_lo) / 1e6
let droop_a = 100 * ((ta_hi - ta_lo) / (ta_top_hi - ta_top_lo) - 1)
let droop_b = 100 * ((tb_hi - tb_lo) / (tb_top_hi - tb_top_lo) - 1)
let droop_pct = droop_a
if abs(droop_b) > abs(droop_a)
  let droop_pct = droop_b
end

* CELL CURRENT WITH THE STRING, ramps running
meas tran icell avg i(vcell) from=t_a2 to=t_end
let icell_ua = 1e6 * icell

print v_peak_mv slope_a_v_per_us slope_b_v_per_us droop_a droop_b droop_pct icell_ua

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
