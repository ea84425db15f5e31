* BENCH SUPPLIES AND SOURCES
* Shared by the whole-circuit benches. The deck sets manual and code_manual by the
* parameters manual_level, code_manual_value, input_at_zero, input_delay and input_rise
* before including this file.

* 1.8 V rail and the 0.6 V reference behind its own impedance
vrail vdd 0 {vdd}
vreference reference_source 0 0.6
rreference reference_source vref 10k

* harvester behind its 2 kOhm source: present from the start when input_at_zero is 1, else
* ramped up after input_delay over input_rise
vharvester harvester 0 pwl(0 {input_at_zero*vin} {input_delay+1n} {input_at_zero*vin} {input_delay+1n+input_rise} {vin})
rharvester harvester vin 2k

* INPUT METERING
* The top takes its clock driver's supply on its own pin. The 0 V source ties it to the
* input, so i(vdriver_meter) is the driver's share of the input current.
vdriver_meter vin vin_driver 0
binput_current probe_current 0 v=-i(vharvester)
binput_driver probe_driver 0 v=i(vdriver_meter)

* 3.2 MHz REFERENCE
* A digital oscillator from time zero, since the co-simulated logic only advances on its edges. An
* analog pulse here cost the solver about 15 time points at each of its edges, most of a whole-circuit
* run, while nothing analog sees the reference.
vclock_control clock_control 0 1
aclock clock_control clk_ref reference_clock
.model reference_clock d_osc(cntl_array=[0 2] freq_array=[3.2e6 3.2e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
rreset reset_source rst_n 1k
vrecal recal_source 0 0
rrecal recal_source recal 1k
vmanual manual_source 0 {manual_level*vdd}
rmanual manual_source manual 1k
vcode3 code3_source 0 {floor(code_manual_value/8)*vdd}
vcode2 code2_source 0 {(floor(code_manual_value/4)-2*floor(code_manual_value/8))*vdd}
vcode1 code1_source 0 {(floor(code_manual_value/2)-2*floor(code_manual_value/4))*vdd}
vcode0 code0_source 0 {(code_manual_value-2*floor(code_manual_value/2))*vdd}
rcode3 code3_source code_manual3 1k
rcode2 code2_source code_manual2 1k
rcode1 code1_source code_manual1 1k
rcode0 code0_source code_manual0 1k

* LOGIC
xlogic clk_ref rst_n recal manual code_manual3 code_manual2 code_manual1 code_manual0
+ cmp_out clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n
+ sense_en_n cmp_clk code3 code2 code1 code0 cal_done no_pass vdd 0 control_logic

* STEP CONTROL
* From the strobe until the comparator's latch has split by half the rail, a 100 MHz current into
* 1 pF on a node of its own makes the solver take steps of 0.5 to 2 ns, so that the latch's
* regeneration is resolved. Without it the whole circuit's decisions went against inputs of up to
* 9 mV at the tap (doc/notes/cosim-comparator-steps.md). The gate is smooth, and it closes once the
* latch has decided (80 to 112 ns after the strobe at ss_cold), well before the logic's outputs move
* at the end of the 312 ns strobe cycle. It drives nothing of the circuit.
bstep_control 0 step_control i=1m*sin(6.2832e8*time)
+ *0.5*(1+tanh((v(cmp_clk)-{vdd/2})/(0.05*{vdd})))
+ *0.5*(1-tanh((abs(v(xdut.xcmp.out_a)-v(xdut.xcmp.out_b))-{vdd/2})/(0.05*{vdd})))
cstep_control step_control 0 1p
rstep_control step_control 0 1meg

* LOAD
* 1 uA drawn by the microcontroller once its rail is up; below about 0.2 V the draw fades to zero
* as a real load's does, instead of pulling the output below ground during start-up.
bload vout 0 i=1u*tanh(max(v(vout), 0)/0.1)
