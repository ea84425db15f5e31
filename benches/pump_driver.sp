pump and clock driver at a fixed code: phase shape, levels, overlap and supply current

.include ../circuits/pump.sp
.include ../circuits/clock_driver.sp
.param load = 1u
.include pump_driver.inc
.csparam pump_code = {code}

.save v(vin) v(vout) v(phi1) v(phi2) v(probe_high1) v(probe_high2) v(probe_both) v(probe_transfer)
+ i(vharvester) i(vdriver_meter)

.control
* TIMING
* The run goes on window by window, each window 50 us or ten periods, whichever is longer. It stops
* once the output's mean has moved less than 0.5 mV over each of the last two windows, from the
* fourth window on, and at 1.2 ms below code 8, where the pump's output time constant is longest,
* or 1 ms from code 8 up at the latest. Figures are taken over the last four pump periods; the
* settled output over the last window, and its drift against the window before.
let period = 2*(16 - pump_code)/3.2e6
let t_limit = 1e-3
if pump_code < 8
  let t_limit = 1.2e-3
end
let window = 50e-6
if 10*period > window
  let window = 10*period
end
let windows_max = floor(t_limit/window + 1e-3)
let time_step = period/200
let window_index = 1
let window_end = window
let step_last = 1
let step_before = 1
let mean_last = 0
stop when time > $&window_end
tran $&time_step $&t_limit
while window_index <= windows_max
  let window_from = (window_index - 1)*window
  let meas_mean = -99
  meas tran meas_mean avg v(vout) from=$&window_from to=$&window_end > measures.log
  let step_before = step_last
  let step_last = meas_mean - mean_last
  let mean_last = meas_mean
  if window_index >= 4
    if abs(step_last) < 0.5e-3
      if abs(step_before) < 0.5e-3
        break
      end
    end
  end
  if window_index = windows_max
    break
  end
  let window_index = window_index + 1
  let window_end = window_index*window
  delete all
  stop when time > $&window_end
  resume
end
let t_stop = window_end
let t_start = t_stop - 4*period
let t_window = t_stop - window
let t_before = t_stop - 2*window
let windows = window_index

* MEASUREMENTS
* Each starts at a sentinel, because a failed measure keeps its old value.
let vout_avg = -99
let duty_phase1 = -99
let duty_phase2 = -99
let both_peak = -99
let supply_avg = -99
let harvester_avg = -99
let transfer_avg = -99
let vin_avg = -99
let vout_window = -99
let vout_before = -99
meas tran vout_window avg v(vout) from=$&t_window to=$&t_stop > measures.log
meas tran vout_before avg v(vout) from=$&t_before to=$&t_window > measures.log
meas tran vout_avg avg v(vout) from=$&t_start to=$&t_stop > measures.log
meas tran duty_phase1 avg v(probe_high1) from=$&t_start to=$&t_stop > measures.log
meas tran duty_phase2 avg v(probe_high2) from=$&t_start to=$&t_stop > measures.log
meas tran both_peak max v(probe_both) from=$&t_start to=$&t_stop > measures.log
meas tran supply_avg avg i(vdriver_meter) from=$&t_start to=$&t_stop > measures.log
meas tran harvester_avg avg i(vharvester) from=$&t_start to=$&t_stop > measures.log
meas tran transfer_avg avg v(probe_transfer) from=$&t_start to=$&t_stop > measures.log
meas tran vin_avg avg v(vin) from=$&t_start to=$&t_stop > measures.log

* OVERLAP
* The peak of min(phi1, phi2) sits where the two edges cross, and a time point seldom falls
* there. Each phase is interpolated linearly over the step in which they cross, the level there is
* read, and the higher of that and the sampled peak is kept. Phases that never cross give zero.
let last = length(time) - 1
let difference = v(phi1) - v(phi2)
let difference_before = difference[0,last-1]
let difference_after = difference[1,last]
let phase_before = v(phi1)[0,last-1]
let phase_after = v(phi1)[1,last]
let time_after = time[1,last]
let straddles = (difference_before*difference_after lt 0)*(time_after gt t_start)*(time_after le t_stop)
let denominator = difference_before - difference_after + 1 - straddles
let crossing_level = phase_before + (phase_after - phase_before)*difference_before/denominator
let crossing_peak = vecmax(straddles*crossing_level/v(vin)[1,last])

* LEVELS
* Each phase is sampled at the end of its high and of its low half, just before the clock edge
* reaches the driver, where the pump's transfer has settled as far as it will.
let t_first = t_stop - period/2 - 1e-9
let t_second = t_stop - 1e-9
let phase1_first = -99
let phase1_second = -99
let phase2_first = -99
let phase2_second = -99
let vin_first = -99
let vin_second = -99
meas tran phase1_first find v(phi1) at=$&t_first > measures.log
meas tran phase1_second find v(phi1) at=$&t_second > measures.log
meas tran phase2_first find v(phi2) at=$&t_first > measures.log
meas tran phase2_second find v(phi2) at=$&t_second > measures.log
meas tran vin_first find v(vin) at=$&t_first > measures.log
meas tran vin_second find v(vin) at=$&t_second > measures.log

let checks = vector(16)
let checks[0] = vout_avg
let checks[1] = duty_phase1
let checks[2] = duty_phase2
let checks[3] = both_peak
let checks[4] = supply_avg
let checks[5] = harvester_avg
let checks[6] = transfer_avg
let checks[7] = vin_avg
let checks[8] = phase1_first
let checks[9] = phase1_second
let checks[10] = phase2_first
let checks[11] = phase2_second
let checks[12] = vin_first
let checks[13] = vin_second
let checks[14] = vout_window
let checks[15] = vout_before
if vecmin(checks) = -99
  echo "pump_driver: a measure failed"
  quit 1
end

* FIGURES
* Each phase is high at one sample and low at the other; min and max are written out, because
* the control language has them only over a vector.
let vout_mean = vout_window
let drift = 1000*(vout_window - vout_before)
let duty_low = 100*((duty_phase1)+(duty_phase2)-abs((duty_phase1)-(duty_phase2)))/2
let duty_high = 100*((duty_phase1)+(duty_phase2)+abs((duty_phase1)-(duty_phase2)))/2
let high1 = ((phase1_first/vin_first)+(phase1_second/vin_second)+abs((phase1_first/vin_first)-(phase1_second/vin_second)))/2
let high2 = ((phase2_first/vin_first)+(phase2_second/vin_second)+abs((phase2_first/vin_first)-(phase2_second/vin_second)))/2
let high_drop = 100*(1 - ((high1)+(high2)-abs((high1)-(high2)))/2)
let low1 = ((phase1_first)+(phase1_second)-abs((phase1_first)-(phase1_second)))/2
let low2 = ((phase2_first)+(phase2_second)-abs((phase2_first)-(phase2_second)))/2
let low_level = 1000*((low1)+(low2)+abs((low1)-(low2)))/2
let overlap = 100*both_peak
if crossing_peak > both_peak
  let overlap = 100*crossing_peak
end
let driver_current = 1e6*supply_avg
let transfer_current = 1e6*transfer_avg
let driver_excess = driver_current - transfer_current
let input_current = -1e6*harvester_avg
let efficiency = 100*vout_avg*1e-6/(vin_avg*(-harvester_avg))
let overlap_sampled = 100*both_peak
let overlap_crossing = 100*crossing_peak
print vout_mean drift windows duty_low duty_high high_drop low_level overlap overlap_sampled overlap_crossing
print driver_current transfer_current driver_excess input_current efficiency

.endc

.end
