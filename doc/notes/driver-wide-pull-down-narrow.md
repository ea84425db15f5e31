# A narrow gate-driven wide pull-down overlaps the phases at ff_hot

Attempt: the gate-driven wide pull-down with no header (as in the note on the gate-driven wide pull-down), with the 1.8 V-driven NMOS narrowed from 10 to 2 um. The aim was a falling edge of some tens of nanoseconds at ss_cold, close to the rising one, so that the phases cross higher and do not sit low together at each edge.

Runs: scratch copies of the pump_driver deck (the run folder's header of a `signoff sim` run, extracted pump, 1 uA, from 1.30 V until settled as the bench does, or 1 ms), driver edited in the copy on commit 8c55a63. The as-built column is as in the note on the gate-driven wide pull-down.

| point | as built | attempt |
|---|---|---|
| ss_cold code 15 | 8.8 mV, duty 0 / 84.6 % | 0.745 V, falling 22.0 mV a window at 1 ms, duty 45.5 %, overlap 15.2 % |
| ss_cold code 14 | 1.162 V, falling 4.1 mV, duty 35.2 % | 1.130 V, falling 5.5 mV a window at 1 ms, duty 47.9 % |
| ss_cold code 11 | 1.327 V | 1.303 V, falling 0.5 mV a window at 1 ms, overlap 17.0 % |
| ss_cold code 8 | 1.352 V | 1.316 V, falling 0.4 mV a window, overlap 18.4 % |
| ff_hot code 0 | 1.750 V, 32.0 %, driver_excess 2.94 uA | 1.756 V, 34.5 %, 1.99 uA |
| ff_hot code 15 | 1.725 V, overlap 52.3 % | 1.858 V, overlap 96.4 % |
| tt code 0 | 1.474 V, 65.2 % | 1.481 V, 69.8 % |
| tt code 15 | 1.481 V, duty 44.7 %, overlap 28.2 % | 1.506 V, duty 50.5 %, overlap 60.9 % |

The highest forward bias of any DTMOS junction, driver or pump, was 0.449 V (the held wide segment's gate-driven PMOS at ff_hot code 0). The phases dipped to 0.18 V below ground at ss_cold.

The phases now cross at 15 to 18 % of vin at ss_cold, yet codes 8 and 11 lose 36 and 24.5 mV, more than with the 10 um device. The rising phase still dips below ground as its pull-down lets go (0.166 V at code 8). At ff_hot code 15 the rising phase's pull-up, turned on through the 1.8 V-driven NMOS of its gate stage, lifts it within nanoseconds, while the 2 um device takes far longer to pull the other phase down, so both phases are high together at each edge. The same happens in part at tt code 15, where the output rises to 1.506 V but the overlap reaches 60.9 %, over the specification's 50 %.

Not kept. A slower pull-down gains nothing at ss_cold and costs ff_hot its overlap.
