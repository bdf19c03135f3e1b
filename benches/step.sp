odeum_core frequency after a four-code trim step, up and down
.include spice/odeum_core.spice
.include benches/include/core_at_code.spice
.param code=32
.param step_codes=4 t_up=14u t_down=69u
.param en_start={vdd} t_en=100n

.include benches/include/near_lock.spice

.control
set num_threads=1
set wr_singlescale
save v(clk_raw)
tran 2n 124u 0 2n
wrdata step_clk.txt v(clk_raw)

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
