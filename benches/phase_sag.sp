pump from its clock driver against the same pump from ideal 500 Ohm switches, code 8

.include ../circuits/pump.sp
.include ../circuits/clock_driver.sp
.param code = 8
.param load = 1u
.include pump_driver_core.inc

* REFERENCE
* The same pump and load on their own copy of the input and its 2 kOhm source, with ideal
* 500 Ohm switches for phases, so the phases draw their charge through the source as the
* driver's do. A driver whose phases sag under the pump's transfer current falls behind it.
.model reference_switch sw vt={vdd/2} vh=0 ron=500 roff=1e12
vreference_harvester reference_harvester 0 {vin}
rreference_harvester reference_harvester reference_vin 2k
sreference_high1 reference_vin reference_phi1 clock_source 0 reference_switch
sreference_low1 reference_phi1 0 clock_n_source 0 reference_switch
sreference_high2 reference_vin reference_phi2 clock_n_source 0 reference_switch
sreference_low2 reference_phi2 0 clock_source 0 reference_switch
xreference reference_vin reference_vout reference_phi1 reference_phi2 0 pump
breference_load reference_vout 0 i={load}*tanh(max(v(reference_vout), 0)/0.1)
.ic v(reference_vout)=1.30 v(xreference.n3)=1.06 v(xreference.n2)=0.83 v(xreference.n1)=0.59

.save v(vout) v(reference_vout)

.control
* SETTLING
* Both pumps run from 1.30 V in 50 us windows until each output's mean has moved less than 0.5 mV
* over each of the last two windows, from the fourth window on, or for 1 ms at the longest. Each
* output is read over the last window, and its drift is the change from the window before.
let window_index = 1
let window_end = 50e-6
let vout_mean = -99
let vout_before = -99
let reference_mean = -99
let reference_before = -99
let steps = vector(4)
let steps = steps + 1
stop when time > $&window_end
tran 25n 1e-3
while window_index <= 20
  let window_from = window_end - 50e-6
  let meas_vout = -99
  let meas_reference = -99
  meas tran meas_vout avg v(vout) from=$&window_from to=$&window_end > measures.log
  meas tran meas_reference avg v(reference_vout) from=$&window_from to=$&window_end > measures.log
  let steps[1] = steps[0]
  let steps[0] = meas_vout - vout_mean
  let steps[3] = steps[2]
  let steps[2] = meas_reference - reference_mean
  let vout_before = vout_mean
  let vout_mean = meas_vout
  let reference_before = reference_mean
  let reference_mean = meas_reference
  if window_index >= 4
    if vecmax(abs(steps)) < 0.5e-3
      break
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
let checks = vector(4)
let checks[0] = vout_mean
let checks[1] = vout_before
let checks[2] = reference_mean
let checks[3] = reference_before
if vecmin(checks) = -99
  echo "phase_sag: a measure failed"
  quit 1
end

* FIGURES
let drift = 1000*(vout_mean - vout_before)
let reference_drift = 1000*(reference_mean - reference_before)
let phase_loss = 1000*(reference_mean - vout_mean)
print vout_mean reference_mean drift reference_drift phase_loss
.endc

.end
