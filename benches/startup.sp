start-up from all nodes at zero, logic in manual mode at code 15

.include ../circuits/aegboost.sp
.include control_logic.sp
.param manual_level=1 code_manual_value=15 input_at_zero=0 input_delay=0 input_rise=1u
.include harness.inc

xdut vin vin_driver vout vref vdd 0 clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n
+ sense_en_n cmp_clk cmp_out aegboost


* MEASUREMENTS
* The post script prints t_start, the time the output spends below 1.20 V: the rise time when it
* crosses once, and the whole run when it never gets there, so a stalled pump still prints a
* failing number.
.meas tran vout_end avg v(vout) from=500u to=550u

* INPUT CURRENT BREAKDOWN
* Over the last 50 us. The ideal input of a four-stage pump is (N+1) times the 1 uA load.
.meas tran input_current avg v(probe_current) from=500u to=550u
.meas tran input_driver avg v(probe_driver) from=500u to=550u
.meas tran input_current_ua param='1e6*input_current'
.meas tran input_driver_ua param='1e6*input_driver'
.meas tran input_pump_ua param='input_current_ua-input_driver_ua'
.meas tran input_ideal_ua param='5'
.meas tran input_excess_ua param='input_current_ua-input_ideal_ua'

* RECORD
* The pump and driver nodes go to body.txt, where the bench's post script finds the peak
* forward body bias of every DTMOS device.
.save v(clk_pump) v(clk_pump_n) v(clk_wide_down) v(clk_wide_down_n) v(clk_wide_up) v(clk_wide_up_n) v(vin) v(vout) v(xdut.phi1) v(xdut.phi2) v(xdut.xdrv.xb1.gate_down) v(xdut.xdrv.xb1.gate_up) v(xdut.xdrv.xb1.header) v(xdut.xdrv.xb1.header_well) v(xdut.xdrv.xb1.xnf.body) v(xdut.xdrv.xb2.gate_down) v(xdut.xdrv.xb2.gate_up) v(xdut.xdrv.xb2.header) v(xdut.xdrv.xb2.header_well) v(xdut.xdrv.xb2.xnf.body) v(xdut.xdrv.xw1.gate_down) v(xdut.xdrv.xw1.gate_up) v(xdut.xdrv.xw1.header) v(xdut.xdrv.xw1.header_well) v(xdut.xdrv.xw1.xnf.body) v(xdut.xdrv.xw2.gate_down) v(xdut.xdrv.xw2.gate_up) v(xdut.xdrv.xw2.header) v(xdut.xdrv.xw2.header_well) v(xdut.xdrv.xw2.xnf.body) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.xs1_a) v(xdut.xpump.xs1_b) v(xdut.xpump.xs2_a) v(xdut.xpump.xs2_b) v(xdut.xpump.xs3_a) v(xdut.xpump.xs3_b) v(xdut.xpump.xs4_a) v(xdut.xpump.xs4_b)
.save v(probe_current) v(probe_driver)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 50n 550u uic
wrdata body.txt v(clk_pump) v(clk_pump_n) v(clk_wide_down) v(clk_wide_down_n) v(clk_wide_up) v(clk_wide_up_n) v(vin) v(vout) v(xdut.phi1) v(xdut.phi2) v(xdut.xdrv.xb1.gate_down) v(xdut.xdrv.xb1.gate_up) v(xdut.xdrv.xb1.header) v(xdut.xdrv.xb1.header_well) v(xdut.xdrv.xb1.xnf.body) v(xdut.xdrv.xb2.gate_down) v(xdut.xdrv.xb2.gate_up) v(xdut.xdrv.xb2.header) v(xdut.xdrv.xb2.header_well) v(xdut.xdrv.xb2.xnf.body) v(xdut.xdrv.xw1.gate_down) v(xdut.xdrv.xw1.gate_up) v(xdut.xdrv.xw1.header) v(xdut.xdrv.xw1.header_well) v(xdut.xdrv.xw1.xnf.body) v(xdut.xdrv.xw2.gate_down) v(xdut.xdrv.xw2.gate_up) v(xdut.xdrv.xw2.header) v(xdut.xdrv.xw2.header_well) v(xdut.xdrv.xw2.xnf.body) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.xs1_a) v(xdut.xpump.xs1_b) v(xdut.xpump.xs2_a) v(xdut.xpump.xs2_b) v(xdut.xpump.xs3_a) v(xdut.xpump.xs3_b) v(xdut.xpump.xs4_a) v(xdut.xpump.xs4_b)
* ngspice in batch mode would run the analysis again after the block
quit
.endc
.end
