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

Fix: the logic opens an intermediate sense window every 256 reference cycles of a search trial's wait, and a low decision there ends the trial as failed, so a failing code pulls the output only a little under the trip. The next trial then starts under the trip and must be over it by its first intermediate window, 80 us in, so at ss_cold codes 8 and 10 fail their first windows as they failed their whole waits before, and the search still ends at code 11; but it ends sooner and from a shallow dip. The top bench also runs on past 3.3 ms until its window mean has settled (two windows under 0.5 mV, at most 8 ms).

`signoff sim signoff/aegboost.toml top --corner ss_cold --at vin=0.35` on commit db15bca (this logic, the digital reference clock of doc/notes/cosim-digital-clock.md): code 11 after the check and three trials that each failed at their first intermediate window, cal_done at 0.753 ms instead of 1.92 ms, and at 3.3 ms 1.3319 V, 43.4 %, 2.4 mV of ripple, drifting 0.19 mV over the last window. The run needed no window past 3.3 ms, and top_settled is met at ss_cold.

A later change closes the rest: after a failed trial the logic recovers at code 11 until the output is over the trip again, so codes 8 and 10 no longer start their trials under it (doc/notes/cold-start-slow-corner.md).
