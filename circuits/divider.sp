.subckt divider vout vtap vref vref_r sense_en_n vss

* SWITCH
* Thick-oxide device because vout reaches 2.1 V. Its n-well sits on vout, so it
* stays off with sense_en_n at the 1.8 V rail and vout above it.
xswitch top sense_en_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 ; 7 kOhm at ss 0 C and vgs -1.2 V, under 1 mV drop at 0.13 uA

* UPPER STRING
* Units are 0.69 um wide, 244 um long, 770 kOhm each. Ratio sigma stays near 0.1%
* at this area, against 0.23% for the 0.35 um width.
xtop1 top upper1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xtop2 upper1 upper2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xtop3 upper2 upper3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xtop4 upper3 upper4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xtop5 upper4 upper5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xtop6 upper5 upper6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xtop7 upper6 vtap vss sky130_fd_pr__res_xhigh_po w=0.69 l=244

* LOWER STRING
xbottom1 vtap lower1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xbottom2 lower1 lower2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xbottom3 lower2 lower3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xbottom4 lower3 lower4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xbottom5 lower4 lower5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xbottom6 lower5 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=244

* REFERENCE ARM
* The same 7 and 6 unit strings, both ends on vref. vref_r then sees the tap's
* 2.49 MOhm and the same distributed capacitance, so the strobe kick is common-mode.
xarm_top1 vref arm_upper1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_top2 arm_upper1 arm_upper2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_top3 arm_upper2 arm_upper3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_top4 arm_upper3 arm_upper4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_top5 arm_upper4 arm_upper5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_top6 arm_upper5 arm_upper6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_top7 arm_upper6 vref_r vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_bottom1 vref_r arm_lower1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_bottom2 arm_lower1 arm_lower2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_bottom3 arm_lower2 arm_lower3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_bottom4 arm_lower3 arm_lower4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_bottom5 arm_lower4 arm_lower5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=244
xarm_bottom6 arm_lower5 vref vss sky130_fd_pr__res_xhigh_po w=0.69 l=244

* WELL DIODES
xwell_switch vss vout sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=32 ; switch n-well, 12 x 5 um

* ESTIMATED WIRE LOADS
cwire_top top vss 5f
cwire_tap vtap vss 5f
cwire_ref vref_r vss 5f
cwire_enable sense_en_n vss 3f

.ends divider
