odeum_trim tap resistance at codes 0, 28, 29, 30, 32 and 63

Vsupply sup 0 {vdd}
Istring sup top 0.5u
xdut top 0 t0 t1 t2 t3 t4 t5 vr sup odeum_trim
Cload vr 0 20f

* CODE BITS, EACH A FRACTION OF THE SUPPLY SET BY ALTER
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Bt0 d0 0 V=v(sup)*v(c0)
Bt1 d1 0 V=v(sup)*v(c1)
Bt2 d2 0 V=v(sup)*v(c2)
Bt3 d3 0 V=v(sup)*v(c3)
Bt4 d4 0 V=v(sup)*v(c4)
Bt5 d5 0 V=v(sup)*v(c5)
Rt0 d0 t0 1k
Rt1 d1 t1 1k
Rt2 d2 t2 1k
Rt3 d3 t3 1k
Rt4 d4 t4 1k
Rt5 d5 t5 1k

.control
set num_threads=1

* EVERY OP OPENS A NEW PLOT, SO FIGURES ARE KEPT AS VARIABLES

* CODE 0
op
let value = v(vr) / 0.5u
set r0 = $&value

* CODE 28 = 011100
alter vc2 dc = 1
alter vc3 dc = 1
alter vc4 dc = 1
op
let value = v(vr) / 0.5u
set r28 = $&value

* CODE 29 = 011101
alter vc0 dc = 1
op
let value = v(vr) / 0.5u
set r29 = $&value
let value = -i(vsupply) - 0.5u
set idd29 = $&value

* CODE 30 = 011110
alter vc0 dc = 0
alter vc1 dc = 1
op
let value = v(vr) / 0.5u
set r30 = $&value

* CODE 32 = 100000
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 1
op
let value = v(vr) / 0.5u
set r32 = $&value

* CODE 63
alter vc0 dc = 1
alter vc1 dc = 1
alter vc2 dc = 1
alter vc3 dc = 1
alter vc4 dc = 1
op
let value = v(vr) / 0.5u
set r63 = $&value
let value = v(top) / 0.5u
set top63 = $&value

let r0 = $r0
let r28 = $r28
let r29 = $r29
let r30 = $r30
let r32 = $r32
let r63 = $r63
let top63 = $top63
let idd29 = $idd29
let r29_kohm = r29 / 1k
let step_pct = ((r32 / r28) ^ 0.25 - 1) * 100
let step_up_pct = (r30 / r29 - 1) * 100
let step_down_pct = (r29 / r28 - 1) * 100
let r0_ratio = r0 / r29
let r63_ratio = r63 / r29
let string_kohm = top63 / 1k
let logic_na = idd29 * 1e9
echo "r29_kohm = $&r29_kohm"
echo "step_pct = $&step_pct"
echo "step_up_pct = $&step_up_pct"
echo "step_down_pct = $&step_down_pct"
echo "r0_ratio = $&r0_ratio"
echo "r63_ratio = $&r63_ratio"
echo "string_kohm = $&string_kohm"
echo "logic_na = $&logic_na"
.endc
.end
