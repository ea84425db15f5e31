* Four-stage bulk-driven cross-coupled charge pump

* DTMOS SWITCHES
* NMOS in its own p-well inside the stage's deep n-well; the p-well is the gate node.
.subckt pump_nswitch d g s
* 16 x 10 um: R_on near 6 kOhm at tt and 21 kOhm at ss_cold (VGS = VBS = 0.35 V), so the
* transfer still completes in a half period at the codes that ss_cold chooses
xm d g s g sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=24.8 as=27.6 pd=178 ps=198
.ends

* PMOS in its own n-well, which is the gate node.
.subckt pump_pswitch d g s
* 2 x 10 um: the off switch sits at VSG near zero for its whole half period, where the lvt
* PMOS leaks about 36 nA/um at ff_hot. 60 um returned 1.7 uA a stage from the output and 30 um
* held ff_hot near 28 %; 20 um costs nothing at tt and gives up ss_cold, which fails anyway
xm d g s g sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=3.1 as=4.1 pd=23 ps=29
.ends

* FLYING CAPACITOR
* Eight equal MIM units, 50.4 pF, drawn as one array. Top plate (capm) on the flying node, so the
* bottom plate's parasitic hangs on the driver and not on the pump's gain.
.subckt pump_flying top bottom
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
xu8 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=105
.ends

* ONE STAGE
* Nodes a and b are the flying nodes. The NMOS pair charges them from the stage input and the
* PMOS pair passes them to the stage output, each gate and body on the opposite node.
.subckt pump_stage in out pa pb vss
xna a b in pump_nswitch
xnb b a in pump_nswitch
xpa a b out pump_pswitch
xpb b a out pump_pswitch

* 50 pF: 25 mV a code step, and body bias under 0.6 V at code 0 (ff_hot)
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
* 201.6 pF: ripple I_L/(2 f C_out) is 25 mV at 100 kHz
.subckt pump_output top bottom
xu1 top bottom pump_flying
xu2 top bottom pump_flying
xu3 top bottom pump_flying
xu4 top bottom pump_flying
.ends

* PUMP
.subckt pump vin vout phi1 phi2 vss
* stages alternate the phase that drives node a
xs1 vin n1 phi1 phi2 vss pump_stage
xs2 n1 n2 phi2 phi1 vss pump_stage
xs3 n2 n3 phi1 phi2 vss pump_stage
xs4 n3 vout phi2 phi1 vss pump_stage

xcout vout vss pump_output
* 100.8 pF input decoupling behind the 2 kOhm source
xcin1 vin vss pump_flying
xcin2 vin vss pump_flying
.ends
