.subckt control_logic clk_ref rst_n recal manual code_manual3 code_manual2 code_manual1 code_manual0
+ cmp_out clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n
+ sense_en_n cmp_clk code3 code2 code1 code0 cal_done no_pass vdd vss

* COMPARATOR INPUT
xcmp_buffer cmp_out vss vss vdd vdd cmp_buffered sky130_fd_sc_hd__buf_1

* INPUT BRIDGES
ainputs [%vd(rst_n vss) %vd(recal vss) %vd(manual vss)
+ %vd(code_manual3 vss) %vd(code_manual2 vss) %vd(code_manual1 vss) %vd(code_manual0 vss)
+ %vd(cmp_buffered vss)]
+ [d_rst_n d_recal d_manual d_code_manual3 d_code_manual2 d_code_manual1 d_code_manual0 d_cmp_out]
+ logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* LOGIC
* Ports map in declaration order, most significant bit first. clk_ref is a digital
* node from the bench's oscillator. Icarus only advances on an input edge, so a bench
* must run clk_ref from time zero; the outputs then hold their reset values within a
* few nanoseconds.
alogic [clk_ref d_rst_n d_recal d_manual d_code_manual3 d_code_manual2 d_code_manual1 d_code_manual0 d_cmp_out]
+ [d_clk_pump d_clk_pump_n d_clk_wide_up d_clk_wide_up_n d_clk_wide_down d_clk_wide_down_n
+ d_sense_en_n d_cmp_clk d_code3 d_code2 d_code1 d_code0 d_cal_done d_no_pass]
+ aegboost_ctrl
* The shim runs the logic on accepted analog steps only. An output that it finds inside a step
* (up to the 50 ns maximum step) is passed on with the rest of the 100 ns delay; a delay shorter
* than a step would cut the step back to the output instead, and the solver's retries after such a
* cut fell up to 32 ns behind the logic, which the shim reports as time reversal. Every output
* moves by the same 100 ns, so their order and spacing are kept.
.model aegboost_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aegboost_ctrl.vvp"] delay=100n

* OUTPUT BRIDGES
aoutputs [d_clk_pump d_clk_pump_n d_clk_wide_up d_clk_wide_up_n d_clk_wide_down d_clk_wide_down_n
+ d_sense_en_n d_cmp_clk d_code3 d_code2 d_code1 d_code0 d_cal_done d_no_pass]
+ [%vd(pump_logic vss) %vd(pump_n_logic vss)
+ %vd(wide_up_logic vss) %vd(wide_up_n_logic vss) %vd(wide_down_logic vss) %vd(wide_down_n_logic vss)
+ %vd(sense_logic vss) %vd(strobe_logic vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(cal_done vss) %vd(no_pass vss)]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* ANALOG-FACING BUFFERS
xpump_buffer pump_logic vss vss vdd vdd clk_pump sky130_fd_sc_hd__buf_2
xpump_n_buffer pump_n_logic vss vss vdd vdd clk_pump_n sky130_fd_sc_hd__buf_2
xwide_up_buffer wide_up_logic vss vss vdd vdd clk_wide_up sky130_fd_sc_hd__buf_2
xwide_up_n_buffer wide_up_n_logic vss vss vdd vdd clk_wide_up_n sky130_fd_sc_hd__buf_2
xwide_down_buffer wide_down_logic vss vss vdd vdd clk_wide_down sky130_fd_sc_hd__buf_2
xwide_down_n_buffer wide_down_n_logic vss vss vdd vdd clk_wide_down_n sky130_fd_sc_hd__buf_2
xsense_buffer sense_logic vss vss vdd vdd sense_en_n sky130_fd_sc_hd__buf_2
xstrobe_buffer strobe_logic vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* ESTIMATED WIRE LOADS
* 150 um of routing to the analog blocks on each net
cwire_cmp cmp_out vss 20f
cwire_pump clk_pump vss 20f
cwire_pump_n clk_pump_n vss 20f
cwire_wide_up clk_wide_up vss 20f
cwire_wide_up_n clk_wide_up_n vss 20f
cwire_wide_down clk_wide_down vss 20f
cwire_wide_down_n clk_wide_down_n vss 20f
cwire_sense sense_en_n vss 20f
cwire_strobe cmp_clk vss 20f

.ends control_logic
