loop amplifier balance on a symmetric sawtooth with bench bias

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
* Each phase edge leads the sawtooth reset by 1 to 2 ns, with a 1 ns gap between PH and PHB, as the latch drives them.
vph ph_src 0 pwl(0 {vdd} 498n {vdd} 499n 0 1001n 0 1002n {vdd} 1004n {vdd}) r=0
rph ph_src ph 1k
cph ph 0 6f
vphb phb_src 0 pwl(0 0 499n 0 500n {vdd} 1000n {vdd} 1001n 0 1004n 0) r=0
rphb phb_src phb 1k
cphb phb 0 6f

* INPUTS
.param vr_set=0.19
vr vr_src 0 {vr_set}
rr vr_src vr 100k
cr vr 0 0.2p
vsaw saw_src 0 pwl(0 0 500n 0.4 502n 0) r=0
rsaw saw_src vact 1k
csaw vact 0 0.62p

* OUTPUT HELD AT V_TH
vout vth 0 0.4

xdut vr vact vth sup 0 en bias_ok pbias pcas nbias ncas ph phb odeum_ota

.control
set num_threads=1
save v(vact) v(vr) v(vr_src) i(vout)
tran 0.5n 3.012u
meas tran i_low avg i(vout) from=2.008u to=3.012u
meas tran saw_mean avg v(vact) from=2.008u to=3.012u
meas tran vr_low avg v(vr) from=2.008u to=3.012u
meas tran vr_source avg v(vr_src) from=2.008u to=3.012u
let vr_shift_uv = (vr_low - vr_source) * 1e6
echo "vr_shift_uv = $&vr_shift_uv"
set i_first = "$&i_low"
set v_first = "$&vr_low"
set saw_avg = "$&saw_mean"
alterparam vr_set=0.21
reset
save v(vact) v(vr) i(vout)
tran 0.5n 3.012u
meas tran i_high avg i(vout) from=2.008u to=3.012u
meas tran vr_high avg v(vr) from=2.008u to=3.012u
let v_balance = $v_first - $i_first * (vr_high - $v_first) / (i_high - $i_first)
let bal_err_pct = 100 * (v_balance - $saw_avg) / $saw_avg
let iout_low_na = $i_first * 1e9
let iout_high_na = i_high * 1e9
let v_balance_mv = v_balance * 1e3
let saw_mean_mv = $saw_avg * 1e3
echo "iout_low_na = $&iout_low_na"
echo "iout_high_na = $&iout_high_na"
echo "v_balance_mv = $&v_balance_mv"
echo "saw_mean_mv = $&saw_mean_mv"
echo "bal_err_pct = $&bal_err_pct"
.endc
.end
