# A 1600 um base pull-down costs ss_cold its high codes and the model its check code

Attempt: the base segment's DTMOS pull-down doubled from 800 to 1600 um, to hold codes 0 to 7 over the trip at tt and 0 C (doc/notes/typical-cold-base-segment.md). Two versions, both on the tree of commit eed5724 in scratch worktrees, run with `signoff sim`:

- the pull-down's gate-driven stage doubled with it, 200 um;
- the gate stage kept at 100 um.

## With the 200 um gate stage

The pump_driver bench gave 1.383 V at tt_cold code 0 and 1.444 V at code 7, but at ff_hot the phases crossed at 52.0 % of vin at code 8 and 50.9 % at code 14, against 44.9 and 49.5 % in the clean-clone CI run of commit 02bffe6, so driver_overlap missed at two points where it had been met. In 150 us scratch runs at ff_hot code 8, the falling phase was at its half level 5.2 ns after the clock edge, against 10.7 ns as built, and the rising phase started 2.7 ns earlier: 51.2 % against 43.8 %. The doubled pull-down with its 100 um gate stage gave 41.9 %.

## With the 100 um gate stage

| point | 800 um | 1600 um |
|---|---|---|
| tt_cold code 0 | 1.189 V, falling (1.5 ms scratch run) | 1.391 V |
| ss_cold code 11 | 1.3277 V, driver 8.36 uA | 1.3199 V, driver 8.81 uA |
| ss_cold code 14 | 1.1623 V, driver 13.10 uA | 1.1339 V, driver 13.90 uA |
| ff_hot code 0 | 32.0 %, 2.94 uA beyond the transfer | 31.3 %, 3.12 uA |
| ff_hot overlap, codes 8 / 14 / 15 | 44.9 / 49.5 / 54.1 % | 43.4 / 47.8 / 53.9 % |

The 800 um figures at ss_cold codes 11 and 14 are pump_driver runs at those codes on the same tree, the ff_hot ones the CI run of 02bffe6.

The extra driver current grows with the pump frequency (0.45 uA at 320 kHz, 0.80 uA at 800 kHz): it is the gate and body charge of the added 800 um, drawn from vin every cycle. It pulled ss_cold code 14 down by 28 mV at 0.9 uA too, and the model's wide segment at ss_cold, fitted through codes 8 and 14 with one R_on, followed it down. The model bench at ss_cold then put code 11 at 1.3031 V with the strobe at 1.2992 V, under the 1.3001 V trip, so its check never passed: calibration_code 8 and calibration_time 10.0 ms (no code), model_start +62.3 %, and no model_chosen figure. top at ss_cold chose code 11 on transistors against the model's none, so the function row gave -5.

Not kept. The kept pull-down is 1200 um with the 100 um gate stage, which leaves ss_cold codes 11 and 14 within 4 mV of the 800 um figures.
