# An interlocked wide pull-up holds ff_hot code 15 but not ss_cold codes 8 and 11

Attempt: the gate-driven wide pull-down of the previous attempt (10 um nfet_01v8_lvt on each phase, gated by the other phase's 1.8 V up clock, the wide DTMOS pull-down and the header removed), with one change in the wide pull-up's gate-driven stage. Its NMOS discharges the pull-up's gate into the other phase instead of ground, so the gate can fall no lower than the other phase and the pull-up cannot conduct before the other phase has fallen. This puts back the wait that the header gave, without a series device and without loading each phase with the other's header gates.

Runs: scratch copies of the pump_driver deck (the run folder's header of a `signoff sim` run, extracted pump, 1 uA, from 1.30 V until settled as the bench does, or 1 ms), driver edited in the copy on commit 8c55a63. The as-built column is as in the note on the gate-driven wide pull-down.

| point | as built | attempt |
|---|---|---|
| ss_cold code 15 | 8.8 mV, duty 0 / 84.6 % | 0.598 V, falling 27.6 mV a window at 1 ms, duty 44.0 %, overlap 2.2 % |
| ss_cold code 14 | 1.162 V, falling 4.1 mV, duty 35.2 % | 1.084 V, falling 6.4 mV a window at 1 ms, duty 47.3 % |
| ss_cold code 11 | 1.327 V | 1.303 V, falling 0.4 mV a window, duty 48.9 % |
| ss_cold code 8 | 1.352 V | 1.322 V, duty 49.4 %, overlap 2.4 % |
| ff_hot code 0 | 1.750 V, 32.0 %, driver_excess 2.94 uA | 1.756 V, 34.5 %, 1.99 uA |
| ff_hot code 15 | 1.725 V, overlap 52.3 % | 1.854 V, overlap 29.2 % |
| tt code 0 | 1.474 V, 65.2 % | 1.481 V, 69.8 % |
| tt code 15 | 1.481 V, duty 44.7 %, overlap 28.2 % | 1.428 V, duty 48.5 %, overlap 5.4 % |

The highest forward bias of any DTMOS junction, driver or pump, was 0.466 V (pump, tt code 15). The phases dipped to 0.22 V below ground at ss_cold.

The interlock does what the header did at ff_hot, and the overlap at code 15 falls from 63.5 % without it to 29.2 %. At ss_cold it does not help. The falling phase is still down within a few nanoseconds, the rising one still dips 0.2 V below ground as its pull-down lets go, and codes 8 and 11 lose 30 and 24.5 mV. At tt code 15 the output is 53 mV under the as-built driver's.

The dip alone accounts for most of the loss. Ideal phases from their own 0.35 V source through 500 Ohm at ss_cold code 8 (1 ms, 30 ns rise and 5 ns fall) gave 1.504 V, and 1.482 V when each rise first went 0.2 V below ground for 8 ns.

Not kept. A gate-driven pull-down helps only if the rising phase is held at ground until its own pull-up conducts, which needs the pull-down's release to lag the pull-up's turn-on. With the logic's clocks registered on one edge, the driver has no signal for that.
