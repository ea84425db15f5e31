rail current of the sense path over one calibration

.include ../circuits/divider.sp
.include ../circuits/comparator.sp

.param window_start = 1u
.param vout_set = 1.35
.include sense_window.inc

.save i(vrail) v(vout) v(cmp_sampled) v(vdd)

.control
* TIMING
* Kept equal to the deck parameters.
let period = 312.5e-9
let window_start = 1e-6
let window_period = 1532*period
let t_end = window_start + 5*window_period
tran 1u $&t_end

* OPERATING POINT CHECK
let v0_out = v(vout)[0]
if abs(v0_out - 1.35) > 0.01
  echo "sense_current: false operating point, vout $&v0_out"
  quit 1
end

* DECISIONS
* vout sits above the trip, so every window must decide high.
let window = 0
repeat 5
  let t_sample = window_start + window*window_period + 31*period
  let decision_level = -99
  meas tran decision_level find v(cmp_sampled) at=$&t_sample > measures.log
  if decision_level = -99
    echo "sense_current: the decision measure failed in window $&window"
    quit 1
  end
  if decision_level < 0.9*v(vdd)[0]
    echo "sense_current: window $&window decided low"
    quit 1
  end
  let window = window + 1
end

* AVERAGE
let rail_current = -99
meas tran rail_current avg i(vrail) from=$&window_start to=$&t_end > measures.log
if rail_current = -99
  echo "sense_current: the rail current measure failed"
  quit 1
end
let i_avg = -1e6*rail_current
print i_avg
.endc

.end
