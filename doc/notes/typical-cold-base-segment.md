# At tt and 0 C the base segment's codes fall slowly under the trip and pass their trials

With typical transistors at 0 C (1.8 V rail, 0.35 V input) the search kept a code of the base segment that cannot hold the trip. The signed-off corners never showed it: at tt and 27 C every code holds the trip, and at ss_cold the codes under 8 collapse at about 0.6 mV/us, so the first intermediate window of a trial fails them.

## The fault in the whole circuit

Run: the `top` bench of `signoff/aegboost_cold.toml` (whole circuit from 1.30 V, logic searching, then held codes) at tt_cold, `signoff sim` on the tree of commit eed5724, with the driver's base pull-down at 800 um.

| time | code | vout |
|---|---|---|
| 0 to 0.48 ms | 11 (check) | 1.30 rising to 1.58 V |
| 0.48 to 0.96 ms | 5, passes | 1.58 falling to 1.37 V |
| 0.96 to 1.21 ms | 2, fails at its third intermediate window | 1.37 falling to 1.32 V |
| 1.21 to 1.30 ms | 11 (recovery) | 1.32 rising to 1.46 V |
| 1.30 to 1.78 ms | 4, passes | 1.46 falling to 1.33 V |
| 1.78 to 2.19 ms | 3, fails | 1.33 falling to 1.28 V |
| 2.19 to 2.28 ms | 11 (recovery) | 1.28 rising to 1.44 V |
| from 2.28 ms | 4 (chosen) | settles at 1.252 V by 6.25 ms |

Pump and driver held at single codes from 1.30 V until settled (the same run) gave 1.248 V at code 4, 1.262 V at code 5, 1.261 V at code 7, and 1.588 V at code 8, against the trip deck's 1.3001 V. The lowest holding code is 8, so code_error was -4 and calibration_code missed. vout_mean was 1.252 V, 52 mV over its limit.

Every base code falls from the 1.58 V that code 11 leaves behind with a time constant of about a millisecond, three times a trial's 469 us, so it is still over the trip at every window of its trial.

## Cause

The pump is not the weak part. Pump and driver at code 2 against the same pump from ideal 500 Ohm switches on its own copy of the input and 2 kOhm source (scratch deck built from the pump_driver run folder, 3 ms from 1.30 V):

| | driver | ideal switches |
|---|---|---|
| tt_cold, code 2 | 1.212 V, still falling about 1 mV per 100 us | 1.505 V, settled within 1 ms |
| tt at 27 C, code 2 | 1.490 V | 1.540 V |

We then took the phase waveform apart, each case a scratch run at tt_cold code 2 for 1.5 ms:

- The driver's edges are slower at 0 C: the falling phase takes 50 to 381 ns after the clock edge from 90 to 10 % of vin (32 to 245 ns at 27 C), and the rising one 294 to 509 ns (171 to 385 ns). Trapezoid phases with this timing at a steady 0.339 V from 100 Ohm gave 1.466 V, against 1.500 V with 10 ns edges, so the edges cost at most 34 mV.
- One period of the driver's own phases, recorded at 3 ms and repeated from ideal sources, gave 1.240 V at 1.5 ms, still falling, beside the driver's 1.232 V. What the pump loses is in the phase levels under the transfer current.
- The driver's supply current stayed at 4.54 to 4.61 uA while the output fell from 1.33 to 1.21 V. The driver is in a steady state, and the slow fall is the pump working past its load knee (doc/notes/pump-load-knee.md).

The base segment's widths, each pair scaled in a copy of the driver, at tt_cold (1.5 ms from 1.30 V):

| base segment | code 0 | code 7 |
|---|---|---|
| as built | 1.189 V, falling | |
| every width x1.5 | 1.378 V | |
| every width x2 | 1.428 V | 1.488 V |
| pull-up, its gate stage and header x2 | 1.282 V, falling | 1.382 V |
| pull-down and its gate stage x2 | 1.385 V | 1.445 V |

The pull-down is the weak side. Its DTMOS NMOS sees only vin on its gate, and at 0 C it cannot hold the phase low while the pump's transfer current flows into it.

## Fix

The base pull-down is 1200 um, with its gate stage kept at 100 um. Three other versions were tried and not kept: 1600 um (doc/notes/driver-base-pull-down-1600.md), a gate-driven pull-down on the 1.8 V clocks beside the base segment (doc/notes/driver-base-gate-driven-pull-down.md), and an added 800 um without the gate-to-body MIM (doc/notes/driver-base-pull-down-no-mim.md).

The pump_driver bench with the kept driver (`signoff sim` on commit eed5724 with this driver), against the clean-clone CI run of commit 02bffe6 where that run has the figure, and otherwise against the same bench at 800 um on the same tree:

| point | 800 um | 1200 um |
|---|---|---|
| tt_cold code 0 | 1.189 V, falling (1.5 ms scratch run) | 1.345 V, 61.4 % |
| tt_cold code 7 | 1.281 V, falling 1.2 mV a window | 1.413 V |
| ss_cold code 8 | duty 46.5 % | 1.356 V, duty 46.6 % |
| ss_cold code 11 | 1.3277 V, driver 8.36 uA | 1.3291 V, driver 8.57 uA |
| ss_cold code 14 | 1.1623 V, driver 13.10 uA | 1.1587 V, driver 13.51 uA |
| ff_hot code 0 | 32.0 %, 2.94 uA beyond the transfer, overlap 22.8 % | 31.7 %, 3.03 uA, overlap 19.3 % |
| ff_hot overlap, codes 8 / 14 | 44.9 / 49.5 % | 45.5 / 48.8 % |

Whole circuit and model, `signoff sim` on the same tree:

| bench | 800 um | 1200 um |
|---|---|---|
| top at tt_cold (`signoff/aegboost_cold.toml`) | code 4, lowest holding code 8, 1.252 V, 54.6 % | code 0, lowest holding code 0 (held at 1.343 V), 1.344 V, 62.0 % |
| model fit at ss_cold, code 11 at 1 uA | 1.3207 V | 1.3206 V |
| model at ss_cold | calibration_time 5.45 ms, model_start +25.2 % (CI of 02bffe6) | 5.44 ms, +26.0 %, calibration_code 0 |
| top and model at tt | 66.3 %, model_lowest -47.4 mV (CI of 02bffe6) | 66.7 %, -31.8 mV |
| top and model at ff_hot | 35.1 % (CI of 02bffe6) | 34.7 % |

The price is 0.4 points of efficiency at ff_hot and 0.1 uA more driver current there, where driver_excess already misses. At ss_cold the base codes still collapse within a trial's first window, but the collapsing fit run (code 2 at 0.9 uA) settled only at its 39th window of 40, so the fit runs may now go on for 50 windows.

With the 1200 um pull-down the top run at ss_cold first chose code 11 where the model chose 8, so the function row gave 3. The cause lay in the benches, not in the driver: the whole circuit's comparator decided against inputs of up to 9 mV at the tap, and the benches now force short time steps over each decision (design note "The whole circuit's comparator decided against inputs of up to 9 mV at the tap"). In the clean-clone CI run of commit 540c7c0 the search kept code 8 at ss_cold (model 8), code 0 at tt and ff_hot, and code 0 at tt_cold, where code 0 held alone settles at 1.343 V; every row met in the CI run of commit 02bffe6 is met again, and driver_duty_low at ss_cold code 0 is now met as well (45.11 %).
