# More decoupling on the driver's supply did not help

The driver draws its gate and transfer charge from vin in bursts: at ss_cold code 8 vin dipped from 0.346 V to 0.313 V in the 300 ns after each clock edge (scratch run, segmented driver with the DTMOS header, 30 um / 75.6 pF pump), against 100.8 pF of input decoupling in the pump.

Attempt: 300 pF more from the driver's supply to ground.

Result: the output at ss_cold code 8 went from 1.302 V to 1.294 V and at code 14 from 1.225 V to 1.229 V, both within the settling error of the 400 us runs.

Cause: the dip is set by the charge of each edge, but the output is set by the mean input current through the 2 kOhm source, which the capacitor does not change. The transfer happens while the phase is still rising, where the driver's own edge time matters more than the dip.

Outcome: not kept; no area is spent on it.
