# Kit well-diode models slowed the transient tenfold

With sky130_fd_pr__model__parasitic__diode_pw2dn on every p-well, 40 us of the pump took 68 s of CPU instead of 4 to 6 s without it, which would have put the whole-circuit runs far over the CI time.

Cause: the model's series resistance (rs = 900e-12 with the kit's scale) comes out at picoohms, so the diode's internal node is nearly singular. A DC sweep of the model reads 0 A at 0.5 V forward, where its junction passes 3.3 uA for a pump island at ff_hot, and a start-up at ff_hot with the diode on the driver's p-wells needed about 30 times the time points and stopped with "timestep too small" at 73 us. The same runs with a scratch copy of the model with rs = 0 ran at the speed of the linear stand-in. An earlier scratch run that seemed to show the diode pulling the ff_hot start-up down to 0.94 V at 60 us was this artefact.

What the junction does: scratch start-up runs of 100 us at tt and ff_hot with the rs = 0 diode on the driver's and the pump's p-wells (areas from the drawn geometry) read vout at 100 us up to 19 mV below the runs with the linear stand-ins at tt and 9 mV below at ff_hot, because the stand-ins were smaller than the kit's junction capacitance. Linear capacitors of the kit's values came within 2.7 mV (tt) and 1.2 mV (ff_hot) of the diode runs. The driver's p-wells never rise more than 25 mV above vin. The highest pump p-well reaches 0.556 V above its deep n-well on the first clock edges at ff_hot, for about 40 ns and 0.1 pC, which moves a flying node by 2 mV.

Fix: the linear stand-ins stay in the benches. The driver's p-well capacitance went from 0.3 to 0.7 pF, the kit's junction capacitance at this area, because 0.3 pF read vout 15 mV high at 100 us in the tt start-up. The drawn pump's p-wells extract at 30 fF each against the kit's 40 to 79 fF, which is left as extracted. The body-bias figures print the p-well above its deep n-well at every corner (pwell_bias, pwell_bias_startup).
