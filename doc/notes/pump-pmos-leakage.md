# The pump's PMOS switches leaked back from each stage at ff_hot

With 60 um PMOS switches the pump drew 9.7 uA through its phases at ff_hot, code 0, against the 4 uA that a 1 uA load needs, and the driver could not bring the efficiency near 30 %.

Runs: scratch pump-alone decks with clean phases (10 ns edges through 500 Ohm), ff_hot code 0 and ss_cold code 8, then the pump with the new driver.

| PMOS switch | phase current, ff_hot | output, ff_hot | output, ss_cold code 8 |
|---|---|---|---|
| 60 um | 9.7 uA | 1.38 V | 1.37 V |
| 30 um | 7.5 uA | 1.49 V | 1.30 V |
| 15 um | 6.4 uA | 1.59 V | 1.11 V |

Cause: the off PMOS switch of each side has its gate and body on the high flying node, which sits only the on switch's drop above the stage output, so it spends its whole half period near VSG = 0 and leaks at 36 nA/um back into the low flying node.

Fix: 20 um (2 x 10 um). With the kept driver the efficiency at ff_hot, code 0 rose from 28.6 % to 31.2 % and tt did not move (scratch pump_driver runs). ss_cold loses 0.1 V at code 8, where it fails anyway.

The pump NMOS switches keep their bodies on the opposite flying node without a resistor: in steady state at code 0 their forward bias is only the stage's gain less its drop, about 0.2 V at ff_hot, and the measured body current was 4 nA a switch.
