settled output at codes 10 and 11: the search needs it to rise up to its top code, 11

.include ../circuits/pump.sp
.include ../circuits/clock_driver.sp
.param code = 10
.param load = 1u
.include pump_driver.inc

.save v(vout)

.control
* SETTLING
* Each code runs from 1.30 V in 50 us windows until its output's mean has moved less than 0.5 mV
* over each of the last two windows, from the fourth window on, or for 1 ms at the longest. The
* settled output is the last window's mean, and its drift the change from the window before.
let vout_10 = -99
let before_10 = -99
let vout_11 = -99
let before_11 = -99

foreach run_code 10 11
  alterparam code = $run_code
  reset
  let window_index = 1
  let window_end = 50e-6
  let step_last = 1
  let step_before = 1
  let mean_last = -99
  let mean_before = -99
  stop when time > $&window_end
  tran 16n 1e-3
  while window_index <= 20
    let window_from = window_end - 50e-6
    let meas_mean = -99
    meas tran meas_mean avg v(vout) from=$&window_from to=$&window_end > measures.log
    let step_before = step_last
    let step_last = meas_mean - mean_last
    let mean_before = mean_last
    let mean_last = meas_mean
    if window_index >= 4
      if abs(step_last) < 0.5e-3
        if abs(step_before) < 0.5e-3
          break
        end
      end
    end
    if window_index = 20
      break
    end
    let window_index = window_index + 1
    let window_end = window_index*50e-6
    delete all
    stop when time > $&window_end
    resume
  end
  if $run_code = 10
    let vout_10 = mean_last
    let before_10 = mean_before
  else
    let vout_11 = mean_last
    let before_11 = mean_before
  end
end

let checks = vector(4)
let checks[0] = vout_10
let checks[1] = before_10
let checks[2] = vout_11
let checks[3] = before_11
if vecmin(checks) = -99
  echo "code_step: a measure failed"
  quit 1
end
let step = 1000*(vout_11 - vout_10)
let drift_10 = 1000*(vout_10 - before_10)
let drift_11 = 1000*(vout_11 - before_11)
let drift = drift_10
if abs(drift_11) > abs(drift_10)
  let drift = drift_11
end
echo "vout_10 = $&vout_10"
echo "vout_11 = $&vout_11"
echo "step_below_top = $&step"
echo "drift = $&drift"
.endc

.end
