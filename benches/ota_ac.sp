loop amplifier loop gain in unity feedback with its loop load

* SUPPLY AND BIAS
vsup sup 0 {vdd}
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
ven en_src 0 {vdd}
ren en_src en 1k
vok ok_src 0 {vdd}
rok ok_src bias_ok 1k

* RAMP PHASES
* Held static, one chopper phase for each analysis.
.param ph_set=1
vph ph_src 0 {ph_set * vdd}
rph ph_src ph 1k
vphb phb_src 0 {(1 - ph_set) * vdd}
rphb phb_src phb 1k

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

xdut vr vinn vth sup 0 en bias_ok pbias pcas nbias ncas ph phb odeum_ota

* COMPARATOR LOADS
vramp ramp 0 0
xca ramp vth outa sup 0 en pbias odeum_comp
xcb ramp vth outb sup 0 en pbias odeum_comp

.control
set num_threads=1

* PHASE PH
save v(vth) v(vinn)
op
let v_th_op = v(vth)
echo "vth_op_v = $&v_th_op"
ac dec 40 0.01 1g
let loop = -v(vth) / v(vinn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_ph find frequency when loop_db=0 fall=1
meas ac phase_ph find loop_deg when loop_db=0 fall=1
meas ac a0 find loop_db at=0.01
let margin_ph = 180 + phase_ph
set pm_ph = "$&margin_ph"
set ugf_first = "$&ugf_ph"
set a0_first = "$&a0"

* PHASE PHB
alterparam ph_set=0
reset
save v(vth) v(vinn)
ac dec 40 0.01 1g
let loop = -v(vth) / v(vinn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_phb find frequency when loop_db=0 fall=1
meas ac phase_phb find loop_deg when loop_db=0 fall=1
meas ac a0_phb find loop_db at=0.01
let margin_phb = 180 + phase_phb
let pm_deg = min($pm_ph, margin_phb)
let ugf_mhz = max($ugf_first, ugf_phb) / 1e6
let a0_db = min($a0_first, a0_phb)
let pm_ph_deg = $pm_ph
let pm_phb_deg = margin_phb
echo "pm_ph_deg = $&pm_ph_deg"
echo "pm_phb_deg = $&pm_phb_deg"
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* Gain again with the output at the locked V_TH of about 2 V_R.
alterparam vr_set=0.4
alterparam ph_set=1
reset
save v(vth) v(vinn)
ac dec 10 0.01 10
let loop = -v(vth) / v(vinn)
let loop_db = db(loop)
meas ac a0_op find loop_db at=0.01
echo "a0_op_db = $&a0_op"

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
