loop amplifier output reversal delay on the sawtooth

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
vr vr_src 0 0.2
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
save v(vact) v(vr) i(vout)
tran 0.1n 2.1u
let v_diff = v(vact) - v(vr)
meas tran t_in_mid when v_diff=0 rise=1 from=1.506u
meas tran t_out_mid when i(vout)=0 fall=1 from=1.506u
meas tran t_in_swap when v_diff=0 fall=1 from=1.9u
meas tran t_out_swap when i(vout)=0 rise=1 from=1.9u
meas tran i_src max i(vout) from=1.506u to=1.7u
meas tran i_snk min i(vout) from=1.8u to=2.0u
let t_mid_ns = (t_out_mid - t_in_mid) * 1e9
let t_swap_ns = (t_out_swap - t_in_swap) * 1e9
let chop_err_pct = 100 * 2 * t_mid_ns / 500
let i_source_na = i_src * 1e9
let i_sink_na = i_snk * 1e9
echo "t_mid_ns = $&t_mid_ns"
echo "t_swap_ns = $&t_swap_ns"
echo "chop_err_pct = $&chop_err_pct"
echo "i_source_na = $&i_source_na"
echo "i_sink_na = $&i_sink_na"
.endc
.end
