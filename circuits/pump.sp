* Four-stage bulk-driven cross-coupled charge pump

* DTMOS SWITCHES
* NMOS in its own p-well inside the stage's deep n-well; the p-well is the gate node.
.subckt pump_nswitch d g s
* 16 x 10 um: R_on near 6 kOhm at tt and 21 kOhm at ss_cold (VGS = VBS = 0.35 V), so the
* transfer still completes in a half period at the codes that ss_cold chooses. A wider NMOS
* only loads the flying nodes.
xm d g s g sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=24.8 as=27.6 pd=178 ps=198
.ends

* PMOS in its own n-well, which is the gate node.
.subckt pump_pswitch d g s
* 4 x 10 um: with the clock driver and 100.8 pF, 40 um gives 1.385 V at ss_cold code 8, about
* 45 mV above the trip once the extraction's 40 mV is taken off, where 35 um gives 1.359 V. The
* off switch sits at VSG near zero for its whole half period, where the lvt PMOS leaks about
* 36 nA/um at ff_hot, so code 0 falls from 33.0 % at 35 um to 31.3 %. Junctions as drawn, three
* 0.29 um strips on the output and two on the flying node.
xm d g s g sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends

* MIM CAPACITORS
* Every pump capacitor is an array of equal 30 x 105 um MIM units, 6.3 pF each, four to a group.
* Top plate (capm) on the flying node or the pump node, so the bottom plate's parasitic hangs on
* the driver or on vss and not on the pump's gain.
.subckt pump_mim4 top bottom
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
.ends

* 16 units, 100.8 pF: with the clock driver, 75.6 pF and the 30 um PMOS gave 1.315 V at ss_cold
* code 8, which the extraction's 40 mV takes under the 1.30 V trip
.subckt pump_flying top bottom
xg1 top bottom pump_mim4
xg2 top bottom pump_mim4
xg3 top bottom pump_mim4
xg4 top bottom pump_mim4
.ends

* ONE STAGE
* Nodes a and b are the flying nodes. The NMOS pair charges them from the stage input and the
* PMOS pair passes them to the stage output, each gate and body on the opposite node.
.subckt pump_stage in out pa pb vss
xna a b in pump_nswitch
xnb b a in pump_nswitch
xpa a b out pump_pswitch
xpb b a out pump_pswitch

xca a pa pump_flying
xcb b pb pump_flying

* WELLS
* The stage's deep n-well sits on its own output, which is the highest node of the stage in
* operation, so a p-well rises above it only by the PMOS switch's drop; the junction is counted
* in the body-bias figures. The drawn wells extract as linear capacitance only: each p-well to
* the deep n-well, and the deep n-well and each PMOS n-well to the substrate, which is vss. The
* PDK's well diodes are not extracted as devices, so none is listed here.
.ends

* OUTPUT AND INPUT CAPACITORS
* 32 units, 201.6 pF: ripple I_L/(2 f C_out) is 25 mV at 100 kHz
.subckt pump_output top bottom
xg1 top bottom pump_mim4
xg2 top bottom pump_mim4
xg3 top bottom pump_mim4
xg4 top bottom pump_mim4
xg5 top bottom pump_mim4
xg6 top bottom pump_mim4
xg7 top bottom pump_mim4
xg8 top bottom pump_mim4
.ends

* 16 units, 100.8 pF: input decoupling behind the 2 kOhm source
.subckt pump_input top bottom
xg1 top bottom pump_mim4
xg2 top bottom pump_mim4
xg3 top bottom pump_mim4
xg4 top bottom pump_mim4
.ends

* PUMP
.subckt pump vin vout phi1 phi2 vss
* stages alternate the phase that drives node a
xs1 vin n1 phi1 phi2 vss pump_stage
xs2 n1 n2 phi2 phi1 vss pump_stage
xs3 n2 n3 phi1 phi2 vss pump_stage
xs4 n3 vout phi2 phi1 vss pump_stage

xcout vout vss pump_output
xcin vin vss pump_input
.ends
