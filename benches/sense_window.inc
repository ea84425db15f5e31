* WINDOW DRIVE
* The edges mirror the start-up logic's own sense window on the 3.2 MHz reference:
* sense_en_n falls at cycle 0, cmp_clk rises at cycle 30, the logic samples at
* cycle 31, and both return at cycle 32. Windows repeat every 1532 cycles.
.param period = 312.5n
.param window_period = {1532*period}
vsense_drive sense_source 0 pulse({vdd} 0 {window_start} 1n 1n {32*period-1n} {window_period})
rsense_drive sense_source sense_drive 100
xsense_buffer sense_drive 0 0 vdd vdd sense_en_n sky130_fd_sc_hd__buf_2
vstrobe_drive strobe_source 0 pulse(0 {vdd} {window_start+30*period} 1n 1n {2*period-1n} {window_period})
rstrobe_drive strobe_source strobe_drive 100
xstrobe_buffer strobe_drive 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

.include sense_path.inc

* OUTPUT LEVEL
vout_drive vout_source 0 {vout_set}
