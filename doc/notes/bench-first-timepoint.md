# Runs that stop at their first time point with the wide segment clocked

Runs: the clean-clone CI runs of commits ce8ed70 and 2f04e33, and `signoff sim` runs of phase_sag on a patched copy.

With the planted fault driver_header_narrow applied (wide header 25 x 10 um), the phase_sag run at tt stopped at once: "Timestep too small; initial timepoint: trouble with node probe_transfer". signoff then had no driver_phase_loss figure at tt under the fault and could not count the fault as caught, so CI failed on ce8ed70. The node is one of the behavioural probes of the pump-and-driver harness, which switch with a step where a phase crosses half of vin. phase_sag reads none of them.

Commit 2f04e33 moved the probes into the pump_driver deck alone. The patched phase_sag then ran at every corner (tt -17.5 mV, ss_cold 149.8 mV, ff_hot 27.5 mV of phase loss), but in the CI run of that commit the model's fit run at ff_hot code 8 with 0.5 uA stopped at its first time point in the same way, at the drain of the wide segment's pull-down NMOS, and top and model had no model at ff_hot. With the probes in place that run had settled at 1.939 V.

Cause: the first time point of these decks converges only narrowly once the wide segment is clocked, and a change that drives nothing (a few behavioural nodes more or fewer) decides whether it does. It was not analysed further.

Fix: the harness without probes is benches/pump_driver_core.inc, which phase_sag includes, and benches/pump_driver.inc adds the probes for the pump_driver and code_step decks, the fit runs and the sweep, so that every deck is the circuit that had run. This leaves the convergence itself as it was: another change to these decks can bring it back, and a stopped run fails its bench.
