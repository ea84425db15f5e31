start-up from all nodes at zero, logic in manual mode at code 15

.include ../circuits/aegboost.sp
.include control_logic.sp
.param manual_level=1 code_manual_value=15 input_at_zero=0 input_delay=0 input_rise=1u
.include harness.inc

xdut vin vout vref vdd 0 clk_pump clk_pump_n sense_en_n cmp_clk cmp_out aegboost


* MEASUREMENTS
* The post script prints t_start, the time the output spends below 1.20 V: the rise time when it
* crosses once, and the whole run when it never gets there, so a stalled pump still prints a
* failing number.
.meas tran vout_end avg v(vout) from=500u to=550u
* RECORD
* The pump and driver nodes go to body.txt, where the bench's post script finds the peak
* forward body bias of every DTMOS device.
.save v(vin) v(vout) v(xdut.phi1) v(xdut.phi2) v(xdut.xdrv.m1) v(xdut.xdrv.m2) v(xdut.xdrv.n1) v(xdut.xdrv.n2)
+ v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.xs1.a) v(xdut.xpump.xs1.b) v(xdut.xpump.xs2.a)
+ v(xdut.xpump.xs2.b) v(xdut.xpump.xs3.a) v(xdut.xpump.xs3.b) v(xdut.xpump.xs4.a) v(xdut.xpump.xs4.b)
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 50n 550u uic
wrdata body.txt v(vin) v(vout) v(xdut.phi1) v(xdut.phi2) v(xdut.xdrv.m1) v(xdut.xdrv.m2) v(xdut.xdrv.n1) v(xdut.xdrv.n2) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.xs1.a) v(xdut.xpump.xs1.b) v(xdut.xpump.xs2.a) v(xdut.xpump.xs2.b) v(xdut.xpump.xs3.a) v(xdut.xpump.xs3.b) v(xdut.xpump.xs4.a) v(xdut.xpump.xs4.b)
* ngspice in batch mode would run the analysis again after the block
quit
.endc
.end
