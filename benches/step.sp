odeum_core frequency after a four-code trim step, up and down
.include spice/odeum_core.spice
.include benches/include/core_at_code.spice
.param code=32
.param step_codes=4 t_up=14u t_down=69u
.param en_start={vdd} t_en=100n

.include benches/include/near_lock.spice
.options klu

.control
set num_threads=1
set wr_singlescale
save v(clk_raw)
* Stop once 41 rising edges after the down step are in, one more than the
* figures need, looking every 0.25 us from 100 us. 124 us stays the bound, for ss.
stop when time > 100u
tran 2n 124u 0 5n
let edges = 0
while edges < 41
  let last = length(time) - 1
  let rising = (v(clk_raw)[1,last] gt 0.9) * (v(clk_raw)[0,last-1] le 0.9) * (time[0,last-1] gt 69u)
  let edges = mean(rising) * length(rising)
  if time[last] >= 124u - 1n
    break
  end
  if edges < 41
    let next = time[last] + 0.25u
    delete all
    stop when time > $&next
    resume
  end
end
delete all
wrdata step_clk.txt v(clk_raw)

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
