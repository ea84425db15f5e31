# The wide segment's header well: on its gate, on the clock, on vin, or through a resistor

Runs: scratch decks of the schematic pump (30 um PMOS, 75.6 pF) with the segmented driver (base 500 / 500 / 800 um, wide 2500 / 2500 / 5000 um), 1 uA, output from 1.30 V, 400 us at ss_cold and 800 us at ff_hot. Efficiency is referred to the 0.45 V source.

| wide header n-well | ss_cold code 8 | ss_cold code 11 | ss_cold code 14 | ff_hot code 0 |
|---|---|---|---|---|
| base segment alone, for reference | | | | 38.2 % |
| on its gate (DTMOS) | 1.302 V | 1.303 V | 1.225 V, falling | 32.0 % |
| on vin | 1.285 V | | | 34.4 % |
| on the pull-up's well clock | 1.154 V, falling | | 0.804 V, falling | 35.6 % |
| on its gate through 600 kOhm (kept, both segments) | 1.313 V | 1.325 V | 1.300 V | 34.0 % |

Cause: at ff_hot the held wide segment cost 6 points with a DTMOS header. A DTMOS header's n-well is forward biased by vin whenever its gate, the other phase, is low, and its well capacitance hangs on the other phase, so the held segment still drew 0.83 uA from vin (metered on its own supply) and switched its well every half period. A well on vin removes the forward current but weakens the header at ss_cold. A well on the clock turns the header on before the other phase has fallen, so the phases overlap and ss_cold collapses, as was seen earlier with the wide pull-up.

Fix: the header's n-well follows its gate through the same 600 kOhm poly resistor as the pull-down's p-well. At ss_cold the junction current is negligible and the well follows the gate, and at ff_hot the resistor limits the forward current and hides the well's capacitance from the other phase. It also raised ss_cold by 11 to 75 mV, most at code 14.
