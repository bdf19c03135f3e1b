loop amplifier loop gain in unity feedback with its loop load

* SUPPLY AND BIAS
vsup sup 0 {vdd}
xpb pbias pbias sup sup sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb pbias 0 100n
xpc pcas pcas sup sup sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
ipc pcas 0 100n
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
inb sup nbias 100n
xnc ncas ncas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
inc sup ncas 100n

* CONTROLS
ven en_src 0 {vdd}
ren en_src en 1k
vok ok_src 0 {vdd}
rok ok_src bias_ok 1k

* INPUTS
.param vr_set=0.2
vr vr_src 0 {vr_set}
rr vr_src vr 100k
cr vr 0 0.2p

* LOOP BREAK
* The inductor closes the loop at DC only. It is large because the cascoded output resistance is tens of GOhm.
lfb vth vinn 1e15
cin vinn vinj 1
vinj vinj 0 dc 0 ac 1

xdut vr vinn vth sup 0 en bias_ok pbias pcas nbias ncas odeum_ota

* COMPARATOR LOADS
vramp ramp 0 0
xca ramp vth outa sup 0 en pbias odeum_comp
xcb ramp vth outb sup 0 en pbias odeum_comp

.control
set num_threads=1
save v(vth) v(vinn)
op
let v_th_op = v(vth)
echo "vth_op_v = $&v_th_op"
ac dec 40 0.01 1g
let loop = -v(vth) / v(vinn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
meas ac a0 find loop_db at=0.01
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf_hz / 1e6
echo "a0_db = $&a0"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* Gain again with the output at the locked V_TH of about 2 V_R.
alterparam vr_set=0.4
reset
save v(vth) v(vinn)
ac dec 10 0.01 10
let loop = -v(vth) / v(vinn)
let loop_db = db(loop)
meas ac a0_op find loop_db at=0.01
echo "a0_op_db = $&a0_op"
.endc
.end
