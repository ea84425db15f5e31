# A 75 kOhm body resistor let the driver's junction current through at ff_hot

The final NMOS first took its body through 75 kOhm (R W of 150 MOhm um, half the plan's value, chosen for body tracking at the top codes).

Runs: scratch pump_driver decks at ff_hot code 0, tt code 14 and ss_cold code 8 with 75, 300 and 600 kOhm.

| resistor | driver excess, ff_hot | efficiency, ff_hot | output, tt code 14 |
|---|---|---|---|
| 75 kOhm | 4.79 uA | 26.0 % | 1.450 V |
| 300 kOhm | 4.02 uA | 27.5 % | 1.450 V |
| 600 kOhm | 3.86 uA | 27.9 % | 1.450 V |

Cause: with the drawn junction perimeters (100 drain and source stripes of 10 um) the junction current at ff_hot is larger than the per-um table suggests, and with only 75 kOhm the body still reached it.

Fix: 600 kOhm (81 um of res_xhigh_po at 0.35 um). The 14.4 pF gate-to-body MIM carries the edges, so tt and ss_cold did not move.

The remaining excess at ff_hot, measured by terminal, is 1.3 uA from the gate-driven stages (charging the final stage's gates), 0.4 uA of body current and 2.2 uA through the pull-ups beyond the pump's transfer current (off current of the stacked pull-up and header, and the phase line's own charge).
