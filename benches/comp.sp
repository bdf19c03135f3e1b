comparator delay on the oscillator's ramp at the lowest and the highest V_TH

* CORNER SCALING
* The loop's current is n UT ln(K) / R_B with R_B of res_high_po, so the ramp slope and
* the bias follow T / R_B, and V_TH = I R_T follows T alone. A replica resistor of the
* same kind gives R_B's corner and temperature factor.
irref 0 rref 1u
xrref rref 0 0 sky130_fd_pr__res_high_po w=1 l=300
* V_TH at middle code (0.377 V in the osc bench at tt) and the ends of the trim
* range with 10% to spare
.param vth_mid = 0.377
.param vth_low_factor = '0.76 * 0.9'
.param vth_high_factor = '1.36 * 1.1'

* SUPPLY AND BIAS
vsup sup 0 {vdd}
ven en_src 0 pwl(0 0 50n 0 60n {vdd})
ren en_src en 10k
xmpb pbias pbias sup sup sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
bpb pbias 0 i = '100n * (temper + 273.15) / 300.15 * 97.8e3 / (v(rref) / 1u)'

* RAMPS
* Each ramp is the ramp cell's 0.5 uA into its two 12.4 um MIM units, held at ground
* by a reset switch until 1 us.
vreset reset_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rreset reset_src reset 1k
bra 0 rampa i = '500n * (temper + 273.15) / 300.15 * 97.8e3 / (v(rref) / 1u)'
xca0 rampa 0 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xca1 rampa 0 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xsa rampa reset 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
brb 0 rampb i = '500n * (temper + 273.15) / 300.15 * 97.8e3 / (v(rref) / 1u)'
xcb0 rampb 0 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xcb1 rampb 0 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xsb rampb reset 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLDS
* The loop amplifier's output on its 0.7 pF integrating MIM
btha tha_src 0 v = 'vth_mid * vth_low_factor * (temper + 273.15) / 300.15'
rtha tha_src tha 100k
xcta tha 0 sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
bthb thb_src 0 v = 'vth_mid * vth_high_factor * (temper + 273.15) / 300.15'
rthb thb_src thb 100k
xctb thb 0 sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6

* COMPARATORS
xa rampa tha outa sup 0 en pbias odeum_comp
xb rampb thb outb sup 0 en pbias odeum_comp

* LATCH LOADS
.include build/odeum_latch.spice
xla outa 0 en sup pha phba clka sup 0 odeum_latch
xlb outb 0 en sup phb phbb clkb sup 0 odeum_latch

.control
set num_threads=1
save v(sup) v(rampa) v(rampb) v(tha) v(thb) v(outa) v(outb)
tran 0.5n 3u
let half_supply = 0.5 * v(sup)[0]
meas tran t_cross_low when v(rampa)=v(tha) rise=1 from=1u
meas tran t_out_low when v(outa)=$&half_supply rise=1 from=1u
meas tran t_cross_high when v(rampb)=v(thb) rise=1 from=1u
meas tran t_out_high when v(outb)=$&half_supply rise=1 from=1u
meas tran vth_low find v(tha) at=t_cross_low
meas tran vth_high find v(thb) at=t_cross_high
let delay_low = (t_out_low - t_cross_low) * 1e9
let delay_high = (t_out_high - t_cross_high) * 1e9
let delay_ns = 0.5 * (delay_low + delay_high + abs(delay_low - delay_high))
print delay_low delay_high
echo "delay_ns = $&delay_ns"

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
