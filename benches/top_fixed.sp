whole circuit at a fixed code: logic in manual mode at code 8

.include ../circuits/aegboost.sp
.include control_logic.sp
.param manual_level=1 code_manual_value=8 input_at_zero=1 input_delay=0 input_rise=1u
.include harness.inc

xdut vin vin_driver vout vref vdd 0 clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n
+ sense_en_n cmp_clk cmp_out aegboost

* START
* The output starts at the trip level with the stage nodes spread evenly below it.
.ic v(vout)=1.30 v(xdut.xpump.n3)=1.06 v(xdut.xpump.n2)=0.83 v(xdut.xpump.n1)=0.59

* INPUT POWER
* Behavioural probe on the harness's input-current probe; it drives nothing.
binput_power probe_power 0 v=v(vin)*v(probe_current)

* MEASUREMENTS
* 200 kHz at code 8, so 400 to 500 us holds 20 whole pump periods.
.meas tran vout_mean avg v(vout) from=400u to=500u
.meas tran ripple_volts pp v(vout) from=400u to=500u
.meas tran ripple_pp param='ripple_volts*1000'
.meas tran vout_start find v(vout) at=400u
.meas tran vout_stop find v(vout) at=500u
.meas tran input_power avg v(probe_power) from=400u to=500u
.meas tran input_current avg v(probe_current) from=400u to=500u
.meas tran input_driver avg v(probe_driver) from=400u to=500u
.meas tran efficiency param='100*(vout_mean*1u + 0.5*200p*(vout_stop*vout_stop-vout_start*vout_start)/100u)/input_power'

* INPUT CURRENT BREAKDOWN
* The ideal input of a four-stage pump is (N+1) times the 1 uA load.
.meas tran input_current_ua param='1e6*input_current'
.meas tran input_driver_ua param='1e6*input_driver'
.meas tran input_pump_ua param='input_current_ua-input_driver_ua'
.meas tran input_ideal_ua param='5'
.meas tran input_excess_ua param='input_current_ua-input_ideal_ua'

* RECORD
* The pump and driver nodes go to body.txt, where the bench's post script finds the peak
* forward body bias of every DTMOS device.
.save v(clk_pump) v(clk_pump_n) v(clk_wide_down) v(clk_wide_down_n) v(clk_wide_up) v(clk_wide_up_n) v(vin) v(vout) v(xdut.phi1) v(xdut.phi2) v(xdut.xdrv.xb1.gate_down) v(xdut.xdrv.xb1.gate_up) v(xdut.xdrv.xb1.header) v(xdut.xdrv.xb1.header_well) v(xdut.xdrv.xb1.xnf.body) v(xdut.xdrv.xb2.gate_down) v(xdut.xdrv.xb2.gate_up) v(xdut.xdrv.xb2.header) v(xdut.xdrv.xb2.header_well) v(xdut.xdrv.xb2.xnf.body) v(xdut.xdrv.xw1.gate_down) v(xdut.xdrv.xw1.gate_up) v(xdut.xdrv.xw1.header) v(xdut.xdrv.xw1.header_well) v(xdut.xdrv.xw1.xnf.body) v(xdut.xdrv.xw2.gate_down) v(xdut.xdrv.xw2.gate_up) v(xdut.xdrv.xw2.header) v(xdut.xdrv.xw2.header_well) v(xdut.xdrv.xw2.xnf.body) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.xs1_a) v(xdut.xpump.xs1_b) v(xdut.xpump.xs2_a) v(xdut.xpump.xs2_b) v(xdut.xpump.xs3_a) v(xdut.xpump.xs3_b) v(xdut.xpump.xs4_a) v(xdut.xpump.xs4_b)
.save v(probe_current) v(probe_driver) v(probe_power)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The logic's XSPICE devices would make ngspice lower trtol from 7 to 1 for the whole circuit.
* xtrtol keeps the default of the analog benches, which also removes the trapezoidal overshoot on
* the clock nodes (doc/notes/cosim-digital-clock.md).
set xtrtol=7
tran 50n 500u
wrdata body.txt v(clk_pump) v(clk_pump_n) v(clk_wide_down) v(clk_wide_down_n) v(clk_wide_up) v(clk_wide_up_n) v(vin) v(vout) v(xdut.phi1) v(xdut.phi2) v(xdut.xdrv.xb1.gate_down) v(xdut.xdrv.xb1.gate_up) v(xdut.xdrv.xb1.header) v(xdut.xdrv.xb1.header_well) v(xdut.xdrv.xb1.xnf.body) v(xdut.xdrv.xb2.gate_down) v(xdut.xdrv.xb2.gate_up) v(xdut.xdrv.xb2.header) v(xdut.xdrv.xb2.header_well) v(xdut.xdrv.xb2.xnf.body) v(xdut.xdrv.xw1.gate_down) v(xdut.xdrv.xw1.gate_up) v(xdut.xdrv.xw1.header) v(xdut.xdrv.xw1.header_well) v(xdut.xdrv.xw1.xnf.body) v(xdut.xdrv.xw2.gate_down) v(xdut.xdrv.xw2.gate_up) v(xdut.xdrv.xw2.header) v(xdut.xdrv.xw2.header_well) v(xdut.xdrv.xw2.xnf.body) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.xs1_a) v(xdut.xpump.xs1_b) v(xdut.xpump.xs2_a) v(xdut.xpump.xs2_b) v(xdut.xpump.xs3_a) v(xdut.xpump.xs3_b) v(xdut.xpump.xs4_a) v(xdut.xpump.xs4_b)
* ngspice in batch mode would run the analysis again after the block
quit
.endc
.end
