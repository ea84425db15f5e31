current_design aegboost_ctrl

# CLOCK
set period 312.5
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty -setup 0.25 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]
set_clock_transition 0.3 [get_clocks clk_ref]

# PORT ENVIRONMENT
set asynchronous_inputs [get_ports {rst_n recal manual code_manual[*]}]

set_input_transition 0.3 [get_ports clk_ref]
set_input_transition 0.5 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# INPUT AND OUTPUT DELAYS
# The comparator latch is strobed by cmp_clk and sampled one reference cycle later, so
# half a period covers the latch and the wiring back. Its output cannot move before
# cmp_clk has left its register, which gives the 0.5 ns floor.
set_input_delay -clock clk_ref -max [expr {0.5 * $period}] [get_ports cmp_out]
set_input_delay -clock clk_ref -min 0.5 [get_ports cmp_out]

set_input_delay -clock clk_ref -max [expr {0.3 * $period}] $asynchronous_inputs
set_input_delay -clock clk_ref -min 0 $asynchronous_inputs

set_output_delay -clock clk_ref -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# These change at any time and each meets a two-register synchroniser (rst_n through
# the reset release), so they keep a setup bound and have no hold or removal check.
set_false_path -hold -from $asynchronous_inputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
