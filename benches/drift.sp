odeum_core frequency drift against 27 C and 1.8 V, middle code
.include spice/odeum_core.spice
.include benches/include/core_at_code.spice
.param code=32
.param step_codes=0 t_up=1 t_down=2
.param en_start={vdd} t_en=100n

.include benches/include/near_lock.spice
.options klu

.control
set num_threads=1

* Condition of the run
save v(clk_raw)
* Each transient stops once the fifth rising edge after 11 us is in, looking every
* 0.25 us from 14 us. 18.5 us stays the bound, for ss at 85 C.
stop when time > 14u
tran 2n 18.5u 0 5n
let edges = 0
while edges < 5
  let last = length(time) - 1
  let rising = (v(clk_raw)[1,last] gt 0.9) * (v(clk_raw)[0,last-1] le 0.9) * (time[0,last-1] gt 11u)
  let edges = mean(rising) * length(rising)
  if time[last] >= 18.5u - 1n
    break
  end
  if edges < 5
    let next = time[last] + 0.25u
    delete all
    stop when time > $&next
    resume
  end
end
delete all
meas tran t_start when v(clk_raw)=0.9 rise=1 td=11u
meas tran t_end when v(clk_raw)=0.9 rise=5 td=11u
let freq_condition = 4 / (t_end - t_start)
* The resets below open new plots, so the result is carried in a control variable.
set freq_condition_value = $&freq_condition
rusage

* Reference at 27 C and 1.8 V
* The reset restores the deck's own temperature, so it is set again after it.
alterparam vdd=1.8
reset
option temp=27
save v(clk_raw)
stop when time > 14u
tran 2n 18.5u 0 5n
let edges = 0
while edges < 5
  let last = length(time) - 1
  let rising = (v(clk_raw)[1,last] gt 0.9) * (v(clk_raw)[0,last-1] le 0.9) * (time[0,last-1] gt 11u)
  let edges = mean(rising) * length(rising)
  if time[last] >= 18.5u - 1n
    break
  end
  if edges < 5
    let next = time[last] + 0.25u
    delete all
    stop when time > $&next
    resume
  end
end
delete all
meas tran t_start_ref when v(clk_raw)=0.9 rise=1 td=11u
meas tran t_end_ref when v(clk_raw)=0.9 rise=5 td=11u
let freq_reference = 4 / (t_end_ref - t_start_ref)

let drift_pct = 100 * ($freq_condition_value / freq_reference - 1)
let freq_condition_mhz = $freq_condition_value / 1e6
let freq_reference_mhz = freq_reference / 1e6
print drift_pct freq_condition_mhz freq_reference_mhz

* CPU time of this run, summed by bench in CI
rusage
.endc
.end
