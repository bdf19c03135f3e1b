loop amplifier balance point on the sawtooth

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
.param vr_set=0.19
vr vr_src 0 {vr_set}
rr vr_src vr 100k
cr vr 0 0.2p
vsaw saw_src 0 pwl(0 0 500n 0.4 502n 0) r=0
rsaw saw_src vact 1k
csaw vact 0 0.62p

* OUTPUT HELD AT V_TH
vout vth 0 0.4

xdut vr vact vth sup 0 en bias_ok pbias pcas nbias ncas odeum_ota

.control
set num_threads=1
save v(vact) v(vr) i(vout)
tran 0.5n 3.012u
meas tran i_low avg i(vout) from=2.51u to=3.012u
meas tran saw_mean avg v(vact) from=2.51u to=3.012u
meas tran vr_low avg v(vr) from=2.51u to=3.012u
set i_first = "$&i_low"
set v_first = "$&vr_low"
set saw_avg = "$&saw_mean"
alterparam vr_set=0.21
reset
save v(vact) v(vr) i(vout)
tran 0.5n 3.012u
meas tran i_high avg i(vout) from=2.51u to=3.012u
meas tran vr_high avg v(vr) from=2.51u to=3.012u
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
