* PUMP AND DRIVER AT A FIXED CODE
* Shared through pump_driver.inc by the pump_driver and code_step decks and the model's fit runs,
* and by phase_sag directly; each sets the parameters
* code and load. The 1.8 V pump clocks come from bench pulses through the logic's own output
* buffers, the input through its 2 kOhm source, and the driver's supply through a 0 V meter.

vrail vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {(16-code)/3.2e6-1n} {2*(16-code)/3.2e6})
vclock_n clock_n_source 0 pulse({vdd} 0 0 1n 1n {(16-code)/3.2e6-1n} {2*(16-code)/3.2e6})
xclock_buffer clock_source 0 0 vdd vdd clk_pump sky130_fd_sc_hd__buf_2
xclock_n_buffer clock_n_source 0 0 vdd vdd clk_pump_n sky130_fd_sc_hd__buf_2
cwire_pump clk_pump 0 20f
cwire_pump_n clk_pump_n 0 20f

* WIDE SEGMENT CLOCKS
* As the logic gives them: equal to the pump clocks from code 8 up, and below it the up pair held
* low and the down pair held high.
.param wide = {code >= 8 ? 1 : 0}
vwide_up wide_up_source 0 pulse(0 {wide*vdd} 0 1n 1n {(16-code)/3.2e6-1n} {2*(16-code)/3.2e6})
vwide_up_n wide_up_n_source 0 pulse({wide*vdd} 0 0 1n 1n {(16-code)/3.2e6-1n} {2*(16-code)/3.2e6})
vwide_down wide_down_source 0 pulse({(1-wide)*vdd} {vdd} 0 1n 1n {(16-code)/3.2e6-1n} {2*(16-code)/3.2e6})
vwide_down_n wide_down_n_source 0 pulse({vdd} {(1-wide)*vdd} 0 1n 1n {(16-code)/3.2e6-1n} {2*(16-code)/3.2e6})
xwide_up_buffer wide_up_source 0 0 vdd vdd clk_wide_up sky130_fd_sc_hd__buf_2
xwide_up_n_buffer wide_up_n_source 0 0 vdd vdd clk_wide_up_n sky130_fd_sc_hd__buf_2
xwide_down_buffer wide_down_source 0 0 vdd vdd clk_wide_down sky130_fd_sc_hd__buf_2
xwide_down_n_buffer wide_down_n_source 0 0 vdd vdd clk_wide_down_n sky130_fd_sc_hd__buf_2
cwire_wide_up clk_wide_up 0 20f
cwire_wide_up_n clk_wide_up_n 0 20f
cwire_wide_down clk_wide_down 0 20f
cwire_wide_down_n clk_wide_down_n 0 20f

vharvester harvester 0 {vin}
rharvester harvester vin 2k
vdriver_meter vin vin_driver 0
xdrv clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n phi1 phi2 vin_driver 0 clock_driver
vphase1_meter phi1 pump_phi1 0
vphase2_meter phi2 pump_phi2 0
xpump vin vout pump_phi1 pump_phi2 0 pump

* the microcontroller's load, fading below about 0.2 V
bload vout 0 i={load}*tanh(max(v(vout), 0)/0.1)

* The output starts at the trip level with the stage nodes spread evenly below it.
.ic v(vout)=1.30 v(xpump.n3)=1.06 v(xpump.n2)=0.83 v(xpump.n1)=0.59
