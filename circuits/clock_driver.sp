* Non-overlapping pump clock driver, powered from the harvester input

* BODY-LIMITED DTMOS NMOS
* The p-well follows the gate through a poly resistor, so the on device's forward body bias
* settles where the resistor's drop equals the junction current: close to the gate at ss_cold
* and well below it at ff_hot, where the junction current would otherwise pass microamps. The
* gate-to-body MIM carries each edge to the body. fingers counts 10 um fingers.
.subckt driver_nmos d g s pwell_ring fingers=80
xm d g s body sky130_fd_pr__nfet_01v8_lvt w={fingers*10} l=0.35 nf={fingers} ad={fingers*1.5} as={fingers*1.55} pd={fingers*11.5} ps={fingers*11.7}
* 600 kOhm: at 75 kOhm the body current at ff_hot reached 0.7 uA a phase of 2000 um. A 60 kOhm
* resistor without the MIM left the body behind the gate at ss_cold (1.25 V at code 8).
xr g body s sky130_fd_pr__res_xhigh_po w=0.35 l=81
* 36 um2 of MIM a finger, so the body takes most of a gate edge
xc g body sky130_fd_pr__cap_mim_m3_1 w=30 l={fingers*1.2}
* p-well to the deep n-well on vin, held at the kit's pw2dn capacitance (0.7 pF for 45 x 45 um),
* because the kit's diode stalls the transient and the p-well stays within 25 mV of forward bias
cpw body pwell_ring {fingers*3.5f}
cwb body 0 {fingers*0.1f}
.ends

* GATE-DRIVEN STAGE
* The 1.8 V clock turns the NMOS hard on, so it is small. The PMOS has its n-well on the clock
* too: forward biased by vin when on, and reverse biased by 1.45 V when off, where it leaks
* nothing at ff_hot.
.subckt driver_input clk n vin vss fingers=10
xn n clk vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 nf=3 ad=4.5 as=6 pd=34 ps=44
xp n clk vin clk sky130_fd_pr__pfet_01v8_lvt w={fingers*10} l=0.35 nf={fingers} ad={fingers*1.5} as={fingers*1.55} pd={fingers*11.5} ps={fingers*11.7}
xw vss clk sky130_fd_pr__model__parasitic__diode_pd2nw area={fingers*3} perim={fingers+10}
cwn n vss 40f
.ends

* ONE SEGMENT OF ONE PHASE
* The pull-up and the pull-down each have their own gate-driven stage, so a segment that is held
* off keeps its pull-up gate at vin and its pull-down gate at ground. The pull-up's n-well is
* driven by the clock that carries the same logic value as its gate: forward biased by vin while
* it conducts and reverse biased by 1.45 V while it is off or held. The header waits for the
* other phase to fall, so the phases never overlap.
.subckt driver_segment up down well phi other vin vss first_up=8 first_down=10 pull_up=50 header=50 pull_down=80
xup up gate_up vin vss driver_input fingers={first_up}
xdown down gate_down vin vss driver_input fingers={first_down}
xnf phi gate_down vss vin driver_nmos fingers={pull_down}
xpf phi gate_up header well sky130_fd_pr__pfet_01v8_lvt w={pull_up*10} l=0.35 nf={pull_up} ad={pull_up*1.5} as={pull_up*1.55} pd={pull_up*11.5} ps={pull_up*11.7}

* HEADER
* A DTMOS device whose n-well follows its gate through 600 kOhm: the well's forward current at
* ff_hot is limited, and the well's capacitance no longer hangs on the other phase. With the
* well tied to the gate, ff_hot lost 2 points and ss_cold code 14 fell 75 mV.
xph header other vin header_well sky130_fd_pr__pfet_01v8_lvt w={header*10} l=0.35 nf={header} ad={header*1.5} as={header*1.55} pd={header*11.5} ps={header*11.7}
xrh other header_well vss sky130_fd_pr__res_xhigh_po w=0.35 l=81

* WELL DIODES
xwn vss well sky130_fd_pr__model__parasitic__diode_pd2nw area={pull_up*8} perim={pull_up*1.5+40}
xwh vss header_well sky130_fd_pr__model__parasitic__diode_pd2nw area={header*8} perim={header*1.5+40}

* WIRE LOADS
cwh header vss 30f
cwp phi vss 0.15p
.ends

* DRIVER
* Each phase has a base segment on clk or clk_n at every code, and a wide segment that the logic
* clocks only at codes 8 and up, where ss_cold needs a phase source well under 1 kOhm. The typical
* and fast corners choose codes 0 to 2, where the wide segment is held off and its gate charge and
* leakage cost nothing.
.subckt clock_driver clk clk_n wide_up wide_up_n wide_down wide_down_n phi1 phi2 vin vss
* base: 500 um pull-up and header, 1200 um pull-down; holds codes 0 to 7 at tt, also at 0 C, and at
* ff_hot. With 800 um the phase sagged under the transfer current at tt and 0 C, and code 0 fell to
* 1.19 V. At 1600 um the switched charge took 8 mV off ss_cold code 11 and 28 mV off code 14, and a
* 200 um gate stage raised the phases' crossing at ff_hot code 8 to 51 % of vin.
xb1 clk clk clk_n phi1 phi2 vin vss driver_segment first_up=8 first_down=10 pull_up=50 header=50 pull_down=120
xb2 clk_n clk_n clk phi2 phi1 vin vss driver_segment first_up=8 first_down=10 pull_up=50 header=50 pull_down=120
* wide: 2500 um pull-up and header, 5000 um pull-down. The ss_cold output at code 8 rose 54 mV
* from 1500 / 3000 um, and the driver then matches ideal 100 Ohm switches from vin.
xw1 wide_up wide_down wide_down_n phi1 phi2 vin vss driver_segment first_up=30 first_down=50 pull_up=250 header=250 pull_down=500
xw2 wide_up_n wide_down_n wide_down phi2 phi1 vin vss driver_segment first_up=30 first_down=50 pull_up=250 header=250 pull_down=500
* deep n-well under every final NMOS, on vin
xdnw vss vin sky130_fd_pr__model__parasitic__diode_ps2dn area=15000 perim=500
.ends
