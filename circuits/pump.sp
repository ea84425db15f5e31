* Four-stage bulk-driven cross-coupled charge pump

* DTMOS SWITCHES
* NMOS in its own p-well inside deep n-well; the p-well is the gate node.
.subckt pump_nswitch d g s
* 16 x 10 um: R_on near 6 kOhm at tt and 25 kOhm at ss_cold (VGS = VBS = 0.35 V), and the
* switch must carry the start-up current at ss_cold; ff_hot junction current sets the upper bound
xm d g s g sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=24.8 as=27.6 pd=178 ps=198
.ends

* PMOS in its own n-well, which is the gate node.
.subckt pump_pswitch d g s
* 6 x 10 um: the lvt PMOS conducts about seven times more per um than the NMOS here
xm d g s g sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=9.3 as=12.2 pd=68 ps=86
.ends

* ONE STAGE
* Nodes a and b are the flying nodes. The NMOS pair charges them from the stage input and the
* PMOS pair passes them to the stage output, each gate and body on the opposite node.
.subckt pump_stage in out pa pb vout vss
xna a b in pump_nswitch
xnb b a in pump_nswitch
xpa a b out pump_pswitch
xpb b a out pump_pswitch

* 50 pF flying capacitors, top plate on the flying node so the bottom-plate parasitic hangs
* on the driver: sets 25 mV a code step and keeps body bias under 0.6 V at code 0 (ff_hot)
xca a pa sky130_fd_pr__cap_mim_m3_1 w=157.8 l=157.8
xcb b pb sky130_fd_pr__cap_mim_m3_1 w=157.8 l=157.8

* WELL DIODES
* p-well of each NMOS (12 x 12 um) to the deep n-well on vout, held at its reverse-biased
* capacitance: the kit's pw2dn diode model slows the transient about tenfold, and the startup
* and top benches check that no p-well rises above vout
cpa a vout 80f
cpb b vout 80f
* n-well of each PMOS to substrate, 12 x 6 um; the kit's combined models have no n-well to
* substrate diode, so the deep n-well one stands in for it
xva vss a sky130_fd_pr__model__parasitic__diode_ps2dn area=72 perim=36
xvb vss b sky130_fd_pr__model__parasitic__diode_ps2dn area=72 perim=36

* WIRE LOADS
* flying-node routing to substrate, and MIM bottom plate (metal3, 25000 um2) to substrate
cwa a vss 0.15p
cwb b vss 0.15p
cba pa vss 0.85p
cbb pb vss 0.85p
cwo out vss 0.1p
.ends

* PUMP
.subckt pump vin vout phi1 phi2 vss
* stages alternate the phase that drives node a
xs1 vin n1 phi1 phi2 vout vss pump_stage
xs2 n1 n2 phi2 phi1 vout vss pump_stage
xs3 n2 n3 phi1 phi2 vout vss pump_stage
xs4 n3 vout phi2 phi1 vout vss pump_stage

* 200 pF output: ripple I_L/(2 f C_out) is 25 mV at 100 kHz
xcout vout vss sky130_fd_pr__cap_mim_m3_1 w=316 l=316
* 100 pF input decoupling behind the 2 kOhm source
xcin vin vss sky130_fd_pr__cap_mim_m3_1 w=223.3 l=223.3

* WELL DIODES
* deep n-well of all eight NMOS to substrate
xdnw vss vout sky130_fd_pr__model__parasitic__diode_ps2dn area=2400 perim=320
.ends
