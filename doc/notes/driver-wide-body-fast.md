# A wide pull-down with a 60 kOhm body resistor and no MIM

Attempt: the wide segment's 5000 um pull-down took its body through 60 kOhm and no gate-to-body MIM, to halve the gate charge that the wide segment draws from vin at the high codes.

Runs: scratch decks, schematic pump (30 um, 75.6 pF), driver with the header well through 600 kOhm.

| pull-down body | ss_cold code 8 | ss_cold code 11 | ss_cold code 14 |
|---|---|---|---|
| 600 kOhm and 36 um2 of MIM a finger (kept) | 1.313 V | 1.325 V | 1.300 V |
| 60 kOhm, no MIM | 1.253 V, falling | 1.245 V, falling | 1.244 V, falling |

At ff_hot code 14 the same driver drove the input node to 0.57 V, above the 0.45 V source, and the harvester current reversed (-60 uA).

Cause: without the MIM the body lags its gate through the resistor and the body's capacitance, so the pull-down conducts with little forward bias for most of each edge. With the small resistor at ff_hot, the body junctions conduct through the resistor on every edge.

Outcome: not kept. The wide pull-down keeps the base segment's 600 kOhm and MIM.
