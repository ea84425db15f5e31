trip point of divider and comparator, successive approximation on vout

.include ../circuits/divider.sp
.include ../circuits/comparator.sp

.param window_start = 312.5n
.param vout_set = 1.3
.include sense_window.inc

.save v(vout) v(vtap) v(vref_r) v(cmp_sampled) v(vdd)

.control
* TIMING
* Kept equal to the deck parameters.
let period = 312.5e-9
let window_start = 312.5e-9
let t_strobe = window_start + 30*period
let t_sample = window_start + 31*period
let t_stop = t_sample + 10e-9

* BRACKET
* Every step is one sense window that halves the bracket. Both ends keep the vout
* seen at the strobe, so the error is referred to vout at that instant and the
* divider's droop before the strobe is left out of the result.
let lo_set = 1.236
let hi_set = 1.364
let lo_vout = lo_set
let hi_vout = hi_set
let lo_tested = 0
let hi_tested = 0
let step = 1

repeat 9
  let mid = (lo_set + hi_set)/2
  alterparam vout_set = $&mid
  reset
  tran 10n $&t_stop

* OPERATING POINT CHECK
  let v0_out = v(vout)[0]
  let v0_tap = v(vtap)[0]
  let v0_ref = v(vref_r)[0]
  if abs(v0_out - mid) > 0.01 or abs(v0_tap) > 0.01 or abs(v0_ref - 0.6) > 0.01
    echo "trip: false operating point at step $&step, vout $&v0_out, vtap $&v0_tap, vref_r $&v0_ref"
    quit 1
  end

* STROBE AND SAMPLE
  let vout_strobe = -99
  let tap_strobe = -99
  let ref_strobe = -99
  let decision_level = -99
  meas tran vout_strobe find v(vout) at=$&t_strobe > measures.log
  meas tran tap_strobe find v(vtap) at=$&t_strobe > measures.log
  meas tran ref_strobe find v(vref_r) at=$&t_strobe > measures.log
  meas tran decision_level find v(cmp_sampled) at=$&t_sample > measures.log
  if vout_strobe = -99 or tap_strobe = -99 or ref_strobe = -99 or decision_level = -99
    echo "trip: a measure failed at step $&step"
    quit 1
  end

  let rail = v(vdd)[0]
  if decision_level > 0.9*rail
    let decision = 1
    let hi_set = mid
    let hi_vout = vout_strobe
    let hi_tested = 1
  else
    if decision_level < 0.1*rail
      let decision = 0
      let lo_set = mid
      let lo_vout = vout_strobe
      let lo_tested = 1
    else
      echo "trip: undecided output $&decision_level V at step $&step"
      quit 1
    end
  end
  let tap_error_mv = 1000*(tap_strobe - ref_strobe)
  echo "step $&step: vout $&vout_strobe V, vtap - vref_r $&tap_error_mv mV, decision $&decision"
  let step = step + 1
  destroy all
end

* RESULT
if lo_tested = 0 or hi_tested = 0
  echo "trip: the trip lies outside the searched range"
end
let resolution = 1000*(hi_vout - lo_vout)
echo "resolution $&resolution mV"
let error = 1000*((hi_vout + lo_vout)/2 - 1.3)
print error
.endc

.end
