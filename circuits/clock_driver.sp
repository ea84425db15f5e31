* Non-overlapping pump clock driver, powered from the harvester input

* DTMOS INVERTER
* Bodies on the input: the off device keeps its full threshold, the on device is forward biased
* by at most the input voltage.
.subckt driver_dtinv in out vin vss wn=1 wp=1 nf=1
xn out in vss in sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 nf={nf} ad={0.15*wn} as={0.15*wn+0.14*wn/nf} pd={wn+0.6*nf} ps={wn+0.6*nf+2*wn/nf}
xp out in vin in sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nf} ad={0.15*wp} as={0.15*wp+0.14*wp/nf} pd={wp+0.6*nf} ps={wp+0.6*nf+2*wp/nf}
.ends

* DRIVER
* Each phase has its own chain of three stages, fed by one of the two complementary 1.8 V
* clocks, so the chains match and no stage count sets the phase skew.
.subckt clock_driver clk clk_n phi1 phi2 vin vss
* Gate-driven input stages: the 1.8 V clock turns the NMOS hard on and holds the PMOS off with
* 1.4 V to spare; the pull-up only has the input voltage, so it is made wide
xn1 n1 clk_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.2 as=2.3 pd=9.2 ps=18.3
xp1 n1 clk_n vin vin sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=14.4 as=15.3 pd=106 ps=112
xn2 n2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.2 as=2.3 pd=9.2 ps=18.3
xp2 n2 clk vin vin sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=14.4 as=15.3 pd=106 ps=112

* Middle stages skewed, 200 / 40 um: the output falls about twice as slowly as it rises, so each
* phase rises late and falls early and the two never overlap high (20 ns gap at tt)
xm1 n1 m1 vin vss driver_dtinv wn=200 wp=40 nf=8
xm2 n2 m2 vin vss driver_dtinv wn=200 wp=40 nf=8

* Final stages, 800 / 130 um, about 1.1 kOhm each way at tt: each carries the transfer current
* of four flying capacitors, up to 60 uA on an edge into 10 pF of bottom-plate and top-plate
* parasitics. Smaller final stages let the phases sag and the pump collapse above 400 kHz.
xf1 m1 phi1 vin vss driver_dtinv wn=800 wp=130 nf=80
xf2 m2 phi2 vin vss driver_dtinv wn=800 wp=130 nf=80

* WELL DIODES
* Each DTMOS NMOS p-well (its input node) sits in a deep n-well tied to vin; each DTMOS PMOS
* n-well is its input node too. The p-wells are held at their reverse-biased capacitance, as in
* the pump. The kit's combined models have no n-well to substrate diode, so the deep n-well one
* stands in for it.
cpw1 n1 vin 40f
cpw2 n2 vin 40f
cpw3 m1 vin 140f
cpw4 m2 vin 140f
xnw1 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18
xnw2 vss n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18
xnw3 vss m1 sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32
xnw4 vss m2 sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32
xdnw vss vin sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=120

* WIRE LOADS
cwn1 n1 vss 20f
cwn2 n2 vss 20f
cwm1 m1 vss 30f
cwm2 m2 vss 30f
cwp1 phi1 vss 0.3p
cwp2 phi2 vss 0.3p
.ends
