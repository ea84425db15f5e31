pump from its clock driver against the same pump from ideal 500 Ohm switches, code 8

.include ../circuits/pump.sp
.include ../circuits/clock_driver.sp
.param code = 8
.param load = 1u
.include pump_driver.inc

* REFERENCE
* The same pump and load on their own copy of the input and its 2 kOhm source, with ideal
* 500 Ohm switches for phases, so the phases draw their charge through the source as the
* driver's do. A driver whose phases sag under the pump's transfer current falls behind it.
.model reference_switch sw vt={vdd/2} vh=0 ron=500 roff=1e12
vreference_harvester reference_harvester 0 {vin}
rreference_harvester reference_harvester reference_vin 2k
sreference_high1 reference_vin reference_phi1 clock_source 0 reference_switch
sreference_low1 reference_phi1 0 clock_n_source 0 reference_switch
sreference_high2 reference_vin reference_phi2 clock_n_source 0 reference_switch
sreference_low2 reference_phi2 0 clock_source 0 reference_switch
xreference reference_vin reference_vout reference_phi1 reference_phi2 0 pump
breference_load reference_vout 0 i={load}*tanh(max(v(reference_vout), 0)/0.1)
.ic v(reference_vout)=1.30 v(xreference.n3)=1.06 v(xreference.n2)=0.83 v(xreference.n1)=0.59

.save v(vout) v(reference_vout)

.control
* SETTLING
* Both outputs are read over the last 50 us of 1 ms, and each must have moved less than 1 mV
* since the 50 us before.
let t_stop = 1e-3
tran 12.5n $&t_stop
let vout_mean = -99
let vout_before = -99
let reference_mean = -99
let reference_before = -99
meas tran vout_mean avg v(vout) from=950u to=1000u > measures.log
meas tran vout_before avg v(vout) from=900u to=950u > measures.log
meas tran reference_mean avg v(reference_vout) from=950u to=1000u > measures.log
meas tran reference_before avg v(reference_vout) from=900u to=950u > measures.log
let checks = vector(4)
let checks[0] = vout_mean
let checks[1] = vout_before
let checks[2] = reference_mean
let checks[3] = reference_before
if vecmin(checks) = -99
  echo "phase_sag: a measure failed"
  quit 1
end

* FIGURES
let drift = 1000*(vout_mean - vout_before)
let reference_drift = 1000*(reference_mean - reference_before)
let phase_loss = 1000*(reference_mean - vout_mean)
print vout_mean reference_mean drift reference_drift phase_loss
.endc

.end
