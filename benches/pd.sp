odeum_wake power-down current after the delayed power-down
.include spice/odeum_core.spice
.include spice/odeum_wake.spice
.include build/odeum_seq.spice

* SUPPLIES
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 2
vsupply_d supply_d 0 {vdd}
rsupply_d supply_d vddd 2

* CONTROLS
* EN falls about 4 us after ready at ff, so the core is powered down by the sequencer
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd} 16u {vdd} 16.01u 0)
ren en_src en 10k
vt5 t5_src 0 {vdd}
rt5 t5_src t5 10k
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k

xmacro vdda vddd 0 en t0 t1 t2 t3 t4 t5 clk_out ready odeum_wake
cclk clk_out 0 20f
cready ready 0 10f

.options klu

.control
set num_threads=1
save v(en) v(ready) v(clk_out) v(xmacro.en_core) i(vsupply_a)
tran 2n 36u 0 10n

meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_off when v(xmacro.en_core)=0.9 fall=1
let off_after_en_ns = (t_off - 16u) * 1e9
meas tran ipd avg i(vsupply_a) from=26u to=36u
let ipd_na = -ipd * 1e9
print off_after_en_ns ipd_na

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
