# A stronger base segment does not hold 1 uA at ss_cold either

Runs: the pump_driver deck (extracted pump of 40 um PMOS and 100.8 pF, run until settled or 1.2 ms) in scratch copies, with the base segment's five widths (first-stage pull-up 80 um, pull-down 100 um, pull-up 500 um, header 500 um, pull-down 800 um) all scaled together and the wide segment unchanged. The wide segment is held below code 8, so codes 4 and 7 run on the base segment alone.

| base segment | ss_cold code 4 | ss_cold code 7 | ff_hot code 0 |
|---|---|---|---|
| as built (x1) | | | 1.750 V, 32.0 %, 2.94 uA beyond the transfer |
| x1.5 | 0.595 V, falling 38.9 mV a window | 0.508 V, falling 33.1 mV | 1.751 V, 31.2 %, 3.33 uA |
| x2 | 0.790 V, falling 27.3 mV | 0.732 V, falling 23.1 mV | 1.749 V, 30.5 %, 3.64 uA |
| x3 | 1.021 V, falling 13.7 mV | 1.000 V, falling 11.2 mV | no figure (a measure of the deck failed) |

Efficiencies are pump_driver's, referred to the input node. The as-built base segment collapses at ss_cold too (code 0 falls 71.5 mV a window at 1.2 ms, doc/notes/search-trial-collapse.md).

Cause: at ss_cold the pump needs the phase source of both segments together, about six times the base segment, to hold 1 uA (1.352 V at code 8). Three times the base segment still lets every base code collapse, while each step costs ff_hot about 0.8 points and 0.35 uA of driver current, where the driver's excess current already misses its bound.

Fix: none. The base segment stays as built, and the codes below 8 are left to tt and ff_hot. The search's trials below code 8 at ss_cold therefore still pull the output down (top_settled stays open).
