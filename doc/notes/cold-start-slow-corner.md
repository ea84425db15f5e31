# No calibration within 3 ms from a cold start at ss_cold

From all nodes at zero at ss_cold the model's calibration chose no code within its 10 ms run, so calibration_time and calibration_code were missed there and model_chosen had no figure (model bench of the clean-clone CI run of commit e22c529).

## The output alone needs more than 3 ms

We ran pump and driver from all nodes at zero with the 1 uA load, as the model bench's start deck does but to 8 ms, at codes 8, 11, 12 and 13 (scratch decks, ss_cold, extracted pump of that CI run):

| code | output at 1 / 2 / 3 / 4 ms | crosses the 1.30 V trip at | settles at |
|---|---|---|---|
| 8 | 0.622 / 0.952 / 1.203 / 1.327 V | 3.64 ms | 1.360 V |
| 11 | 0.569 / 0.877 / 1.122 / 1.271 V | 4.38 ms | 1.335 V |
| 12 | 0.510 / 0.781 / 1.005 / 1.171 V | 7.28 ms | 1.300 V |
| 13 | 0.406 / 0.606 / 0.780 / 0.927 V | not in 8 ms | 1.200 V at 8 ms, rising |

Codes under 8 collapse at ss_cold (the base segment alone cannot carry the transfers), so code 8 gives the fastest rise there, and even code 8 reaches the trip only 3.64 ms after the input, before the logic can decide anything. The rise is limited by the load: at 0.9 V the pump at code 11 delivers about 1.06 uA against the 1 uA load, and the trip lies only 35 to 60 mV under the settled output, so the last part of the rise takes two to three of its slow time constants. Meeting calibration_time at ss_cold needs a pump whose settled output there is well above the trip, which the driver's current through the 2 kOhm source does not allow (doc/notes/driver-code15-phase-lock.md). The row stays open with the figure below.

## Three versions of the logic

Each was run in Icarus on the real-number model fitted at ss_cold in that CI run (start time constant 2.11 ms), with the input at reset and 0.1 to 2.5 ms after it:

| logic | chosen code | input to cal_done | code_error |
|---|---|---|---|
| check of code 11, three rechecks, a code 15 decision, and back (commit e22c529) | none in 10 ms | | 8 |
| the same without the code 15 decision, code 11 rechecked until it passes | 11 | 5.56 to 5.64 ms | 3 |
| the same, and code 11 after each failed search trial until the output is over the trip again | 8 | 6.76 to 6.85 ms | 0 |

- With the code 15 decision, the 80 us at code 15, where the driver's wide segment saturates and the pump collapses, pulled the output down on every round, so the output never reached the trip at code 11.
- Without it, the search ran, but code 5 failed and left the output under the trip, and codes 8 and 10 then rose too slowly to pass their first intermediate window 80 us in. The transistors do the same from 1.30 V: in the top run of that CI run code 5 took the output from 1.37 to 1.27 V in 80 us, and codes 8 and 10 failed at 1.29 V, so top chose code 11 there too.
- The third version is kept. After a failed trial the logic returns to code 11 and rechecks it every 256 cycles until it passes (at most 15 times, then the calibration starts again), so each trial starts over the trip. At tt and ff_hot no trial fails, and over the seven input delays the worst calibration time is 2.40 ms at both (2.84 and 2.42 ms with the code 15 decision, whose round delayed an input that came 0.4 ms after reset).

calibration_code is met at ss_cold with the third version, and calibration_time stays missed, with the analysis above: 5.45 ms at worst in the clean-clone CI run of commit 02bffe6, whose model has the start fit of the next section.

## The model's start time at ss_cold

The model bench's run from zero at code 11 now goes on to 5 mV over the trip, or 5 ms, so model_start has a figure at ss_cold. In the clean-clone CI run of commit 188a906 the transistors reached the trip at 4.38 ms and the model at 6.22 ms, 42 % late against the row's 30 %.

Cause: the start fit read the rise only up to 95 % of the model's settled output at code 11, which at ss_cold is 1.2547 V, 45 mV under the trip. There the settled output (1.3207 V in the model, about 1.335 V on transistors) lies only 21 mV over the trip, so the last part of the rise, which is the slowest and decides when the trip is crossed, never entered the fit. The rise is also not exponential: it is limited by the load, and the fit misses it by 80 mV rms.

Fix: the fit reads the rise up to the trip, or up to 10 mV under the settled output where the trip is closer than that. On the record of that CI run the fit then gives a delay of 353 us and a time constant of 1.23 ms, and the model reaches the trip 25 % late (offline, the bench's own fit function on the CI run's record). The clean-clone CI run of commit 02bffe6 gave the same: +25.2 %, within the row. At tt and ff_hot the trip lies well under 95 % of the settled output, so nothing changes there. Two other choices were computed on the same record and not kept: the transistors' own settled output in the fit leaves the model 27 % late with the fit stopped at 95 %, but the Icarus model rises to its own settled output; and fits from 30, 50 or 70 % of the settled output up to the trip give 21, 14 and 8 % by fitting less of the rise, which would tune the range to the compared figure.
