# Wider pull-ups did not rescue ss_cold and broke ff_hot

Third attempt at the ss_cold rows: the header driver with pull-up and header of 600 and 1000 um at L = 0.35 um, final NMOS of 2000 and 3000 um.

Runs: scratch pump_driver decks, ss_cold codes 11 and 14, tt code 14, ff_hot code 0.

| final stage | output, ss_cold code 11 | output, ss_cold code 14 | efficiency, ff_hot code 0 |
|---|---|---|---|
| 2000 / 600 / 600 um | 1.14 V | 1.10 V | 21.8 % |
| 3000 / 1000 / 1000 um | 1.18 V | 1.14 V | 17.4 % |
| 2000 / 800 um at L = 0.5 / 600 um (kept) | 1.13 V | 1.10 V | 28.6 % |

The outputs are after 100 us from 1.30 V and still falling, with the 30 um pump PMOS of the time. The kept driver's code-14 figure is from the pump_driver bench with a 75 kOhm body resistor, which changes nothing at ss_cold. Even the largest driver drew 7 uA at code 11 and lost the duty cycle at code 14.

Cause: at ss_cold the pump itself reaches only 1.29 V at code 8 and 1.38 V at code 14 with clean 10 ns phases through 500 Ohm (scratch pump-alone runs), so the driver has no margin to lose. A driver strong enough not to lose it leaks several microamps at ff_hot (see driver-pmos-off-current.md).

Outcome: the ss_cold rows stay open with the best figures of the kept driver. Closing them needs a pump whose own output at ss_cold has margin (larger flying capacitors, or a fifth stage), which the plan does not yet hold.
