settled output at codes 10 and 11: the search needs it to rise up to its top code, 11

.include ../circuits/pump.sp
.include ../circuits/clock_driver.sp
.param code = 10
.param load = 1u
.include pump_driver.inc

.save v(vout)

.control
* Each run starts at 1.30 V and lasts 1 ms; the settled output is the mean over the last 50 us,
* and the drift against the 50 us before must stay within 1 mV.
let t_stop = 1e-3
let vout_10 = -99
let before_10 = -99
let vout_11 = -99
let before_11 = -99

tran 8n $&t_stop
meas tran vout_10 avg v(vout) from=950u to=1000u > measures.log
meas tran before_10 avg v(vout) from=900u to=950u > measures.log

alterparam code = 11
reset
tran 8n $&t_stop
meas tran vout_11 avg v(vout) from=950u to=1000u > measures.log
meas tran before_11 avg v(vout) from=900u to=950u > measures.log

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
