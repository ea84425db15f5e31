* PUMP AND DRIVER AT A FIXED CODE, WITH PROBES
* The harness of pump_driver_core.inc and the behavioural probes that the pump_driver deck reads,
* for the pump_driver and code_step decks, the model's fit runs and the sizing sweep. phase_sag
* takes the harness alone: with these probes its run stopped at the first time point at tt with a
* narrowed wide header. Without them a fit run at ff_hot code 8 stopped there instead, so the other
* decks keep them.
.include pump_driver_core.inc

* PROBES
* Behavioural probes for the measurements; they drive nothing. The transfer current is what the
* pump draws through a phase while that phase is high.
bhigh1 probe_high1 0 v=v(phi1) > v(vin)/2 ? 1 : 0
bhigh2 probe_high2 0 v=v(phi2) > v(vin)/2 ? 1 : 0
bboth probe_both 0 v=min(v(phi1), v(phi2))/v(vin)
btransfer probe_transfer 0 v=(v(phi1) > v(vin)/2 ? i(vphase1_meter) : 0) + (v(phi2) > v(vin)/2 ? i(vphase2_meter) : 0)
