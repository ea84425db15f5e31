* ACCURACY
* The tail edge kicks both inputs by about 0.1 V while the decision rests
* on a tenth of a millivolt between them. At the default reltol of 1e-3 the
* numerical error reaches tens of mV and depends on the timestep.
.option reltol=1e-5

* RAILS
* The logic input that reads cmp_out has its own supply, so vrail carries only
* the comparator and the two window buffers.
vrail vdd 0 {vdd}
vlogic logic_vdd 0 {vdd}

* REFERENCE
vreference reference_source 0 0.6
rreference reference_source vref 1k

* SENSE PATH
xdivider vout vtap vref vref_r sense_en_n 0 divider
xcomparator vtap vref_r cmp_clk cmp_out vdd 0 comparator
xsample cmp_out 0 0 logic_vdd logic_vdd cmp_sampled sky130_fd_sc_hd__buf_1

* The SR latch has two stable states and a symmetric one. Start it in one so the
* first window does not begin with a metastable latch drawing crowbar current.
.nodeset v(xcomparator.state)=0 v(xcomparator.state_n)={vdd}

* OUTPUT
* 100 kOhm is of the order of the pump's output resistance, so vout droops in
* the window much as it will on chip.
rout_drive vout_source vout 100k
xoutput1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xoutput2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xoutput3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xoutput4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xoutput5 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xoutput6 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xoutput7 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xoutput8 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xoutput9 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xoutput10 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
