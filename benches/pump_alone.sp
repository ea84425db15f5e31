pump alone at code 8, phases from bench sources through 500 Ohm

.include ../circuits/pump.sp

xdut vin vout phi1 phi2 0 pump

* INPUT AND LOAD
vharvester harvester 0 {vin}
rharvester harvester vin 2k
iload vout 0 1u

* PHASES
* 200 kHz (half period (16-8)/3.2 MHz), 10 ns edges and 40 ns between one phase's fall and the
* other's rise, swinging to the input as the clock driver's do.
vphase1 phase1_source 0 pulse(0 {vin} 20n 10n 10n 2.44u 5u)
vphase2 phase2_source 0 pulse(0 {vin} 2.52u 10n 10n 2.44u 5u)
rphase1 phase1_source phi1 500
rphase2 phase2_source phi2 500

* START
* The output starts at the trip level with the stage nodes spread evenly below it.
.ic v(vout)=1.30 v(xdut.n3)=1.06 v(xdut.n2)=0.83 v(xdut.n1)=0.59

* MEASUREMENTS
* 250 to 300 us holds ten whole pump periods.
.meas tran vout_mean avg v(vout) from=250u to=300u
.meas tran vout_ripple pp v(vout) from=250u to=300u
.meas tran input_current avg i(vharvester) from=250u to=300u
* Drift from the first to the last period of the window, in mV: at ss_cold the output still
* moves at 300 us, so the mean there is a bound on the settled output, not the settled output.
.meas tran vout_first avg v(vout) from=250u to=255u
.meas tran vout_last avg v(vout) from=295u to=300u
.meas tran vout_drift param='1000*(vout_last-vout_first)'

.save v(vout) v(vin) v(phi1) v(phi2) i(vharvester)
.control
set num_threads=1
tran 10n 300u
quit
.endc
.end
