.subckt comparator inp inn clk out vdd vss

* CLOCK INVERTER
xclock_p clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives tail and four reset gates in a few ns
xclock_n clock_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* TAIL
xtail tail clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; moderate current keeps the tail kick small

* INPUT PAIR
* Two 2 x 1.2 um fingers a side give 4.8 um2 of gate, about 2.7 mV of offset sigma.
xinput_a1 drain_a inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; offset sets area
xinput_a2 drain_a inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; offset sets area
xinput_b1 drain_b inn tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; offset sets area
xinput_b2 drain_b inn tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; offset sets area

* REGENERATION
* out_b rises when inp is above inn, because the inn side then takes more tail current.
xcross_pa out_a out_b drain_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for matching, input-referred through the pair gain
xcross_pb out_b out_a drain_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for matching, input-referred through the pair gain
xcross_na out_a out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for matching, input-referred through the pair gain
xcross_nb out_b out_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for matching, input-referred through the pair gain

* RESET
xreset_da drain_a clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, clears in a few ns
xreset_db drain_b clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, clears in a few ns
xreset_oa out_a clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, clears in a few ns
xreset_ob out_b clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, clears in a few ns

* SR LATCH
* NOR pair, set by out_b and reset by out_a. Both are low while clk is low, so
* the latch holds the last decision through the reset phase.
xstate_p1 state_mid out_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, twice the nmos
xstate_p2 state state_n state_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, twice the nmos
xstate_n1 state out_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xstate_n2 state state_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xstate_n_p1 state_n_mid out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, twice the nmos
xstate_n_p2 state_n state state_n_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, twice the nmos
xstate_n_n1 state_n out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xstate_n_n2 state_n state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* OUTPUT INVERTER
xout_p out state_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives one standard-cell input
xout_n out state_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* WELL DIODES
xwell_core vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=120 perim=46 ; one n-well under every pmos, 15 x 8 um

* ESTIMATED WIRE LOADS
cwire_inp inp vss 3f
cwire_inn inn vss 3f
cwire_tail tail vss 2f
cwire_da drain_a vss 1f
cwire_db drain_b vss 1f
cwire_oa out_a vss 2f
cwire_ob out_b vss 2f
cwire_clock clock_n vss 3f
cwire_out out vss 2f

.ends comparator
