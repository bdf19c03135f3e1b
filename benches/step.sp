odeum_core frequency after a four-code trim step, up and down
.include spice/odeum_core.spice
.include benches/include/core_at_code.spice
.param code=32
.param step_codes=4 t_up=14u t_down=69u
.param en_start={vdd} t_en=100n

* START NEAR LOCK, as in the osc bench
.param vth_start=0.37
.ic v(xcore.vth)={vth_start} v(xcore.va)=0 v(xcore.vb)=0

.control
set num_threads=1
set wr_singlescale
op
let vth_lock_guess = 1.85 * v(xcore.vr)
set vth_value = $&vth_lock_guess
alterparam vth_start = $vth_value
reset
save v(clk_raw)
tran 2n 124u 0 2n
wrdata step_clk.txt v(clk_raw)

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
