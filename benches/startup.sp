start-up from all nodes at zero, logic in manual mode at code 15

.include ../circuits/aegboost.sp
.include control_logic.sp
.param manual_level=1 code_manual_value=15 input_at_zero=0 input_delay=0 input_rise=1u
.include harness.inc

xdut vin vin_driver vout vref vdd 0 clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n
+ sense_en_n cmp_clk cmp_out aegboost


* RECORD
* The pump and driver nodes go to body.txt, where the bench's post script finds the peak
* forward body bias of every DTMOS device, and t_start, the time the output spends below 1.20 V:
* the rise time when it crosses once. A pump that never gets there prints no t_start, which fails
* the row.
.save v(clk_pump) v(clk_pump_n) v(clk_wide_down) v(clk_wide_down_n) v(clk_wide_up) v(clk_wide_up_n) v(vin) v(vout) v(xdut.phi1) v(xdut.phi2) v(xdut.xdrv.xb1.gate_down) v(xdut.xdrv.xb1.gate_up) v(xdut.xdrv.xb1.header) v(xdut.xdrv.xb1.header_well) v(xdut.xdrv.xb1.xnf.body) v(xdut.xdrv.xb2.gate_down) v(xdut.xdrv.xb2.gate_up) v(xdut.xdrv.xb2.header) v(xdut.xdrv.xb2.header_well) v(xdut.xdrv.xb2.xnf.body) v(xdut.xdrv.xw1.gate_down) v(xdut.xdrv.xw1.gate_up) v(xdut.xdrv.xw1.header) v(xdut.xdrv.xw1.header_well) v(xdut.xdrv.xw1.xnf.body) v(xdut.xdrv.xw2.gate_down) v(xdut.xdrv.xw2.gate_up) v(xdut.xdrv.xw2.header) v(xdut.xdrv.xw2.header_well) v(xdut.xdrv.xw2.xnf.body) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.xs1_a) v(xdut.xpump.xs1_b) v(xdut.xpump.xs2_a) v(xdut.xpump.xs2_b) v(xdut.xpump.xs3_a) v(xdut.xpump.xs3_b) v(xdut.xpump.xs4_a) v(xdut.xpump.xs4_b)
.save v(probe_current) v(probe_driver)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The logic's XSPICE devices would make ngspice lower trtol from 7 to 1 for the whole circuit.
* xtrtol keeps the default of the analog benches, which also removes the trapezoidal overshoot on
* the clock nodes (doc/notes/cosim-digital-clock.md).
set xtrtol=7

* TIMING
* The run goes on in 50 us windows up to 550 us. It stops earlier, from the fourth window on, once
* the output's window mean has moved less than 0.5 mV over each of the last two windows, so the
* record holds the whole rise and the settled output at code 15. An output that settles under
* 1.20 V will not cross it later, so such a run ends there too and prints no t_start.
let window = 50e-6
let windows_max = 11
let window_index = 1
let window_end = window
let step_last = 1
let step_before = 1
let mean_last = 0
stop when time > $&window_end
tran 50n 550u uic
while window_index <= windows_max
  let window_from = window_end - window
  let meas_mean = -99
  meas tran meas_mean avg v(vout) from=$&window_from to=$&window_end > measures.log
  if meas_mean = -99
    echo "startup: a window measure failed"
    quit 1
  end
  let step_before = step_last
  let step_last = meas_mean - mean_last
  let mean_last = meas_mean
  if window_index >= 4
    if abs(step_last) lt 0.5e-3
      if abs(step_before) lt 0.5e-3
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

* INPUT CURRENT BREAKDOWN
* Over the last window. The ideal input of a four-stage pump is (N+1) times the 1 uA load.
let window_from = window_end - window
let input_current = -99
let input_driver = -99
meas tran input_current avg v(probe_current) from=$&window_from to=$&window_end > measures.log
meas tran input_driver avg v(probe_driver) from=$&window_from to=$&window_end > measures.log
if input_current = -99
  echo "startup: the input current measure failed"
  quit 1
end
if input_driver = -99
  echo "startup: the input current measure failed"
  quit 1
end
let vout_end = mean_last
let t_end = window_end
let input_current_ua = 1e6*input_current
let input_driver_ua = 1e6*input_driver
let input_pump_ua = input_current_ua - input_driver_ua
let input_excess_ua = input_current_ua - 5
print vout_end t_end input_current_ua input_driver_ua input_pump_ua input_excess_ua
wrdata body.txt v(clk_pump) v(clk_pump_n) v(clk_wide_down) v(clk_wide_down_n) v(clk_wide_up) v(clk_wide_up_n) v(vin) v(vout) v(xdut.phi1) v(xdut.phi2) v(xdut.xdrv.xb1.gate_down) v(xdut.xdrv.xb1.gate_up) v(xdut.xdrv.xb1.header) v(xdut.xdrv.xb1.header_well) v(xdut.xdrv.xb1.xnf.body) v(xdut.xdrv.xb2.gate_down) v(xdut.xdrv.xb2.gate_up) v(xdut.xdrv.xb2.header) v(xdut.xdrv.xb2.header_well) v(xdut.xdrv.xb2.xnf.body) v(xdut.xdrv.xw1.gate_down) v(xdut.xdrv.xw1.gate_up) v(xdut.xdrv.xw1.header) v(xdut.xdrv.xw1.header_well) v(xdut.xdrv.xw1.xnf.body) v(xdut.xdrv.xw2.gate_down) v(xdut.xdrv.xw2.gate_up) v(xdut.xdrv.xw2.header) v(xdut.xdrv.xw2.header_well) v(xdut.xdrv.xw2.xnf.body) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.xs1_a) v(xdut.xpump.xs1_b) v(xdut.xpump.xs2_a) v(xdut.xpump.xs2_b) v(xdut.xpump.xs3_a) v(xdut.xpump.xs3_b) v(xdut.xpump.xs4_a) v(xdut.xpump.xs4_b)
* ngspice in batch mode would run the analysis again after the block
quit
.endc
.end
