odeum_latch sequence, reset and exclusive phases

* SUPPLY AND CELL CURRENT PROBE
vsupply supply 0 {vdd}
vcell supply vcell 0

* ENABLE, BIAS_OK AND COMPARATOR OUTPUTS
* R at 1.2 us arrives while A charges and must be ignored. S and R are both
* high from 6.5 us to 6.7 us. BIAS_OK drops from 7.5 us to 8.5 us, EN from 9 us.
ven ensrc 0 pwl(0 0 0.5u 0 0.501u {vdd} 9u {vdd} 9.001u 0)
vok oksrc 0 pwl(0 0 1u 0 1.001u {vdd} 7.5u {vdd} 7.501u 0 8.5u 0 8.501u {vdd})
vs ssrc 0 pwl(0 0 1.500u 0 1.501u {vdd} 1.550u {vdd}
+ 1.551u 0 2.500u 0 2.501u {vdd} 2.550u {vdd}
+ 2.551u 0 3.500u 0 3.501u {vdd} 3.550u {vdd}
+ 3.551u 0 4.500u 0 4.501u {vdd} 4.550u {vdd}
+ 4.551u 0 5.500u 0 5.501u {vdd} 5.550u {vdd}
+ 5.551u 0 6.500u 0 6.501u {vdd} 6.700u {vdd}
+ 6.701u 0 7.800u 0 7.801u {vdd} 7.850u {vdd}
+ 7.851u 0)
vr rsrc 0 pwl(0 0 1.200u 0 1.201u {vdd} 1.250u {vdd}
+ 1.251u 0 2.000u 0 2.001u {vdd} 2.050u {vdd}
+ 2.051u 0 3.000u 0 3.001u {vdd} 3.050u {vdd}
+ 3.051u 0 4.000u 0 4.001u {vdd} 4.050u {vdd}
+ 4.051u 0 5.000u 0 5.001u {vdd} 5.050u {vdd}
+ 5.051u 0 6.000u 0 6.001u {vdd} 6.050u {vdd}
+ 6.051u 0 6.500u 0 6.501u {vdd} 6.700u {vdd}
+ 6.701u 0)
ren ensrc en 10k
rok oksrc bias_ok 10k
rs ssrc s 10k
rr rsrc r 10k

* CELL
xdut s r en bias_ok ph phb clk vcell 0 odeum_latch

* LOADS
* Ramp switch gates and chopper on each phase, sequencer clock input on CLK.
cph ph 0 20f
cphb phb 0 20f
cclk clk 0 10f

.control
set num_threads=1
save v(supply) v(s) v(r) v(ph) v(phb) v(clk) i(vcell)
tran 0.1n 9.5u 0 0.2n

* EXCLUSIVE PHASES
let both = 0.5 * (v(ph) + v(phb) - abs(v(ph) - v(phb)))
meas tran both_max max both from=0 to=9.5u

* RESET STATES
let any = 0.5 * (v(ph) + v(phb) + abs(v(ph) - v(phb)))
let anyclk = 0.5 * (any + v(clk) + abs(any - v(clk)))
meas tran reset1_max max anyclk from=0.1u to=0.98u
meas tran reset2_max max anyclk from=7.6u to=8.48u
meas tran pd_max max anyclk from=9.1u to=9.5u

* STATE CHECKS
meas tran ph_first find v(ph) at=1.1u
meas tran phb_first find v(phb) at=1.1u
meas tran clk_first find v(clk) at=1.1u
meas tran ph_rignored find v(ph) at=1.4u
meas tran ph_after_s find v(ph) at=1.6u
meas tran phb_after_s find v(phb) at=1.6u
meas tran clk_after_s find v(clk) at=1.6u
meas tran ph_after_r find v(ph) at=2.1u
meas tran phb_after_r find v(phb) at=2.1u
meas tran ph_after_sr find v(ph) at=6.8u
meas tran phb_after_sr find v(phb) at=6.8u
meas tran ph_restart find v(ph) at=8.6u
meas tran phb_restart find v(phb) at=8.6u

* THRESHOLDS
let vhi = 0.9 * v(supply)[0]
let vlo = 0.1 * v(supply)[0]
let failures = 0
let failures = failures + (both_max gt 0.5 * v(supply)[0])
let failures = failures + (reset1_max gt vlo) + (reset2_max gt vlo) + (pd_max gt vlo)
let failures = failures + (ph_first lt vhi) + (phb_first gt vlo) + (clk_first lt vhi)
let failures = failures + (ph_rignored lt vhi)
let failures = failures + (ph_after_s gt vlo) + (phb_after_s lt vhi) + (clk_after_s gt vlo)
let failures = failures + (ph_after_r lt vhi) + (phb_after_r gt vlo)
let failures = failures + (abs(ph_after_sr - phb_after_sr) lt 0.8 * v(supply)[0])
let failures = failures + (ph_restart lt vhi) + (phb_restart gt vlo)

* DELAY AND CURRENT
meas tran t_s when v(s)=0.9 rise=1 from=1.45u to=1.6u
meas tran t_ph when v(ph)=0.9 fall=1 from=1.45u to=1.6u
let tpd_ns = 1e9 * (t_ph - t_s)
meas tran icell_run avg i(vcell) from=2u to=6u
let ilatch_ua = 1e6 * icell_run
meas tran icell_pd avg i(vcell) from=9.2u to=9.5u
let ipd_na = 1e9 * icell_pd

print failures tpd_ns ilatch_ua ipd_na both_max
.endc
.end
