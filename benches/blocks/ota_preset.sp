loop amplifier preset to V_R while BIAS_OK is low

* SUPPLY AND BIAS
vsup sup 0 {vdd}
vota supo 0 {vdd}
xpb pbias pbias sup sup sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb pbias 0 100n
xpc pcas pcas sup sup sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
ipc pcas 0 100n
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
inb sup nbias 100n
* NCAS replica: a 2/2 cascode at 0.2 uA with its source held at 0.11 V
xnc ncas ncas ncs 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
inc sup ncas 200n
vncs ncs 0 0.11

* CONTROLS
ven en_src 0 pwl(0 {vdd} 3u {vdd} 3.005u 0)
ren en_src en 1k
vok ok_src 0 pwl(0 0 2u 0 2.005u {vdd})
rok ok_src bias_ok 1k

* RAMP PHASES
* Both low in reset, PH rises as ramp A starts.
vph ph_src 0 pwl(0 0 2.01u 0 2.011u {vdd})
rph ph_src ph 1k
vphb phb 0 0

* INPUTS
* V_R comes from the trim string through about 100 kOhm. The ramp input is parked at 0 V.
vr vr_src 0 0.2
rr vr_src vr 100k
cr vr 0 0.2p
vact vact 0 0

xdut vr vact vth supo 0 en bias_ok pbias pcas nbias ncas ph phb odeum_ota

* COMPARATOR LOADS
xca vact vth outa sup 0 en pbias odeum_comp
xcb vact vth outb sup 0 en pbias odeum_comp

.control
set num_threads=1
save v(vth) v(vr) i(vota) v(xdut.tail) v(xdut.s1) v(xdut.s3) v(xdut.tailc) v(xdut.d1) v(xdut.pd)
tran 1n 5u
meas tran v_th_pre find v(vth) at=1.99u
meas tran v_r_pre find v(vr) at=1.99u
meas tran i_pre avg i(vota) from=1.5u to=1.99u
let preset_mv = (v_th_pre - v_r_pre) * 1e3
let iota_ua = -i_pre * 1e6
echo "preset_mv = $&preset_mv"
echo "iota_ua = $&iota_ua"
meas tran i_off avg i(vota) from=4.5u to=5u
meas tran v_th_off max v(vth) from=4.5u to=5u
let ipd_na = -i_off * 1e9
echo "ipd_na = $&ipd_na"
echo "out_pd_v = $&v_th_off"
meas tran v_tail find v(xdut.tail) at=1.99u
meas tran v_tailc find v(xdut.tailc) at=1.99u
meas tran v_s1 find v(xdut.s1) at=1.99u
meas tran v_s3 find v(xdut.s3) at=1.99u
meas tran v_d1 find v(xdut.d1) at=1.99u
meas tran v_pd find v(xdut.pd) at=1.99u
.endc
.end
