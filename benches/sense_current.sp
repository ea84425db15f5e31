rail current of the sense path over one calibration

.include ../circuits/divider.sp
.include ../circuits/comparator.sp

.param window_start = 1u

* WINDOW DRIVE
* The edges are those of the start-up logic's sense window on the 3.2 MHz reference:
* sense_en_n falls at cycle 0, cmp_clk rises at cycle 30, the logic samples at
* cycle 31, and both return at cycle 32.
* The schedule is the calibration with the most windows for its length. The check
* of code 11 fails, three rechecks follow 288 cycles apart and the third passes,
* then four search trials of 1532 cycles each pass through intermediate windows at
* 256, 512, 768, 1024 and 1280 cycles and their last at 1500 (28 windows in 8524
* cycles). The check's 1500-cycle wait comes after the last window, and the waits
* for the pump divider are left out, which only shortens the calibration.
.param period = 312.5n
.param first_trial = {window_start+896*period}
.param trial_period = {1532*period}
vsense_idle sense_idle 0 {vdd}
vsense_checks sense_checks sense_idle pulse(0 {-vdd} {window_start} 1n 1n {32*period-1n} {288*period} 4)
vsense_trial1 sense_trial1 sense_checks pulse(0 {-vdd} {first_trial+256*period} 1n 1n {32*period-1n} {256*period} 5)
vsense_trial2 sense_trial2 sense_trial1 pulse(0 {-vdd} {first_trial+trial_period+256*period} 1n 1n {32*period-1n} {256*period} 5)
vsense_trial3 sense_trial3 sense_trial2 pulse(0 {-vdd} {first_trial+2*trial_period+256*period} 1n 1n {32*period-1n} {256*period} 5)
vsense_trial4 sense_trial4 sense_trial3 pulse(0 {-vdd} {first_trial+3*trial_period+256*period} 1n 1n {32*period-1n} {256*period} 5)
vsense_last sense_source sense_trial4 pulse(0 {-vdd} {first_trial+1500*period} 1n 1n {32*period-1n} {trial_period} 4)
rsense_drive sense_source sense_drive 100
xsense_buffer sense_drive 0 0 vdd vdd sense_en_n sky130_fd_sc_hd__buf_2
vstrobe_checks strobe_checks 0 pulse(0 {vdd} {window_start+30*period} 1n 1n {2*period-1n} {288*period} 4)
vstrobe_trial1 strobe_trial1 strobe_checks pulse(0 {vdd} {first_trial+286*period} 1n 1n {2*period-1n} {256*period} 5)
vstrobe_trial2 strobe_trial2 strobe_trial1 pulse(0 {vdd} {first_trial+trial_period+286*period} 1n 1n {2*period-1n} {256*period} 5)
vstrobe_trial3 strobe_trial3 strobe_trial2 pulse(0 {vdd} {first_trial+2*trial_period+286*period} 1n 1n {2*period-1n} {256*period} 5)
vstrobe_trial4 strobe_trial4 strobe_trial3 pulse(0 {vdd} {first_trial+3*trial_period+286*period} 1n 1n {2*period-1n} {256*period} 5)
vstrobe_last strobe_source strobe_trial4 pulse(0 {vdd} {first_trial+1530*period} 1n 1n {2*period-1n} {trial_period} 4)
rstrobe_drive strobe_source strobe_drive 100
xstrobe_buffer strobe_drive 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

.include sense_path.inc

* OUTPUT LEVEL
* vout is under the trip for the check and the first two rechecks, and over it
* from the close of the second recheck.
vout_drive vout_source 0 pwl(0 1.25 {window_start+608*period} 1.25 {window_start+608*period+1n} 1.35)

.save i(vrail) v(vout) v(cmp_sampled) v(vdd) v(sense_en_n) v(cmp_clk)

.control
* TIMING
* Kept equal to the deck parameters.
let period = 312.5e-9
let window_start = 1e-6
let first_trial = window_start + 896*period
let trial_period = 1532*period
let t_end = window_start + 8524*period
tran 1u $&t_end

* OPERATING POINT CHECK
let v0_out = v(vout)[0]
if abs(v0_out - 1.25) > 0.01
  echo "sense_current: false operating point, vout $&v0_out"
  quit 1
end

* WINDOW OPENINGS
let opens = vector(28)
let window = 0
repeat 4
  let opens[window] = window_start + 288*window*period
  let window = window + 1
end
let trial = 0
repeat 4
  let slot = 1
  repeat 6
    let offset = 256*slot
    if slot = 6
      let offset = 1500
    end
    let opens[window] = first_trial + trial*trial_period + offset*period
    let window = window + 1
    let slot = slot + 1
  end
  let trial = trial + 1
end

* WINDOW COUNT
let open_28 = -99
let open_last = -99
meas tran open_28 when v(sense_en_n)=0.9 fall=28 > measures.log
meas tran open_last when v(sense_en_n)=0.9 fall=last > measures.log
if open_28 = -99 or open_last = -99
  echo "sense_current: the window count measures failed"
  quit 1
end
if abs(open_last - opens[27]) > period or abs(open_28 - opens[27]) > period
  echo "sense_current: sense_en_n does not fall exactly 28 times"
  quit 1
end

* DECISIONS
let rail = v(vdd)[0]
let window = 0
repeat 28
  let t_sample = opens[window] + 31*period
  let t_closed = opens[window] + 33*period
  let decision_level = -99
  let strobe_level = -99
  let sense_level = -99
  let sense_after = -99
  meas tran decision_level find v(cmp_sampled) at=$&t_sample > measures.log
  meas tran strobe_level find v(cmp_clk) at=$&t_sample > measures.log
  meas tran sense_level find v(sense_en_n) at=$&t_sample > measures.log
  meas tran sense_after find v(sense_en_n) at=$&t_closed > measures.log
  if decision_level = -99 or strobe_level = -99 or sense_level = -99 or sense_after = -99
    echo "sense_current: a measure failed in window $&window"
    quit 1
  end
  if strobe_level < 0.9*rail or sense_level > 0.1*rail or sense_after < 0.9*rail
    echo "sense_current: window $&window is not where the schedule puts it"
    quit 1
  end
  if window < 3
    if decision_level > 0.1*rail
      echo "sense_current: window $&window decided high"
      quit 1
    end
  else
    if decision_level < 0.9*rail
      echo "sense_current: window $&window decided low"
      quit 1
    end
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
