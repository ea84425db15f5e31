* Non-overlapping pump clock driver, powered from the harvester input

* BODY-LIMITED DTMOS NMOS
* The p-well follows the gate through a poly resistor, so the on device's forward body bias
* settles where the resistor's drop equals the junction current: close to the gate at ss_cold
* and well below it at ff_hot, where the junction current would otherwise pass microamps. The
* gate-to-body MIM carries each edge to the body.
.subckt driver_nmos d g s pwell_ring
* 200 x 10 um: 20 nA/um at ss_cold, so the phase falls in about 0.3 us under the pump's load
xm d g s body sky130_fd_pr__nfet_01v8_lvt w=2000 l=0.35 nf=200 ad=300 as=310 pd=2300 ps=2340
* 600 kOhm: at 75 kOhm the body current at ff_hot reached 0.7 uA a phase. The MIM carries the
* edges, so the larger resistor costs nothing at tt or ss_cold.
xr g body s sky130_fd_pr__res_xhigh_po w=0.35 l=81
* 14.4 pF, eight 30 x 30 um units over the device, so the body takes most of a gate edge
xc1 g body sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 g body sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 g body sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 g body sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 g body sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 g body sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 g body sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 g body sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* p-well (about 45 x 45 um) to the deep n-well on vin, held at the kit's pw2dn capacitance
* (0.57 to 0.84 pF over the corners). The p-well stays within 25 mV of forward bias, where the
* diode passes under 1 pA, and the kit's diode itself stalls the transient.
cpw body pwell_ring 0.7p
cwb body 0 20f
.ends

* ONE PHASE
* A gate-driven stage from the 1.8 V clock, then one DTMOS inverter whose pull-up waits, through
* a header gated by the other phase, until that phase has fallen.
.subckt driver_phase clk phi other vin vss
* The 1.8 V clock turns the NMOS hard on, so it is small. The PMOS has its n-well on the clock
* too: forward biased by vin when on, and 1.45 V reverse biased when off, where it leaks nothing
* at ff_hot, so it can be wide enough to charge the final stage's 9 pF in tens of ns.
xn1 n clk vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 nf=3 ad=4.5 as=6 pd=34 ps=44
xp1 n clk vin clk sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=60 as=62 pd=460 ps=480

xnf phi n vss vin driver_nmos
* Pull-up 80 x 10 um at L = 0.5 um: an lvt PMOS at VGS = VBS = 0 leaks 2.9 nA/um at ff_hot
* against 37 nA/um at L = 0.35 um, for a fifth of the drive at ss_cold
xpf phi n header n sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=80 ad=120 as=124 pd=920 ps=960
* Header 60 x 10 um: no phase rises above half of vin before the other has fallen; the two off
* devices in series also halve the leakage when this phase is low
xph header other vin other sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=60 ad=90 as=93 pd=690 ps=720

* WELL DIODES
* n-wells of the stage-1 PMOS (on the clock), the pull-up (on n) and the header (on the other
* phase) to substrate
xwc vss clk sky130_fd_pr__model__parasitic__diode_pd2nw area=120 perim=50
xwn vss n sky130_fd_pr__model__parasitic__diode_pd2nw area=500 perim=120
xwh vss other sky130_fd_pr__model__parasitic__diode_pd2nw area=250 perim=80

* WIRE LOADS
cwn n vss 40f
cwh header vss 30f
cwp phi vss 0.3p
.ends

* DRIVER
* phi1 follows clk and phi2 follows clk_n, each through its own matched chain.
.subckt clock_driver clk clk_n phi1 phi2 vin vss
xp1 clk phi1 phi2 vin vss driver_phase
xp2 clk_n phi2 phi1 vin vss driver_phase
* deep n-well under both final NMOS, on vin
xdnw vss vin sky130_fd_pr__model__parasitic__diode_ps2dn area=5000 perim=300
.ends
