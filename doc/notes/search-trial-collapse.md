# A low trial code at ss_cold drags the output down, and top reads it still rising

Run: `signoff sim signoff/aegboost.toml top --corner ss_cold --at vin=0.35` on the working tree after commit dc2a981 (extracted pump of 40 um PMOS and 100.8 pF, segmented driver, check code 11). The calibration held: code 11 passed its check, cal_done rose at 1.92 ms with code 11, and the output over the measurement window was 1.312 V at 42.8 %.

| time | code | vout |
|---|---|---|
| 0 to 0.49 ms | 11 (check) | 1.30 rising to 1.40 V |
| 0.49 to 0.96 ms | 5 (first trial) | 1.36 falling to 0.88 V |
| 0.96 to 1.44 ms | 8 | 0.92 rising to 1.10 V |
| 1.44 to 1.92 ms | 10 | 1.11 rising to 1.20 V |
| 1.92 to 3.3 ms | 11 (chosen) | 1.20 rising to 1.31 V |

Cause: below code 8 only the driver's base segment runs, and at ss_cold it does not hold 1 uA (the model's fit runs at ss_cold collapse to below 0.1 V at code 6 with 0.9 uA and at code 2 with 0.9 uA). The first trial of the binary search, code 5, pulls the output far under the trip, and from there the pump rises with a time constant near a millisecond, against the tens of microseconds that N C_out (R_on + R_eq/2) gives. Codes 8 and 10, which hold the trip in a run from 1.30 V (1.313 V at code 8 in a scratch run of the schematic pump), fail their windows while recovering, so the search ends at its top code. The output over the last two 147 us windows rose by 5.3 mV, so the figures read at 3.15 ms are below the settled ones.

Fix: the logic now opens an intermediate sense window every 256 reference cycles of a search trial's wait, and a low decision there ends the trial as failed. A failing code falls about 1 mV/us at ss_cold, so the trial should end within about 80 mV under the trip instead of at 0.88 V. The next trial then starts under the trip and must be over it at its first intermediate window, 80 us in, where it had the whole wait before. Whether codes 8 and 10 manage that at ss_cold rests on how fast the pump recovers from that depth, which no run has shown yet. The logic bench, the flow and sense_current were run on this logic; top at ss_cold was not, so the output and drift figures above still stand. The top bench prints the drift of its window mean (vout_drift_mv) and the project row `top_settled` bounds it at 1 mV, so this stays visible in signoff/pending until top is rerun. Other ways to close it are a base segment that holds 1 uA at ss_cold (at a cost at ff_hot, doc/notes/driver-held-segment-leak.md) or a longer top run at ss_cold, which costs about 10 CPU minutes a millisecond there.
