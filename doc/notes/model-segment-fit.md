# The model fitted at four points misses codes 0 and 15 on the segmented driver

Runs: `signoff sim signoff/aegboost.toml model --corner tt`, `--corner ff_hot` and `--corner ss_cold` on the working tree after commit dc2a981 (extracted pump of 40 um PMOS and 100.8 pF, segmented driver), and scratch settled runs of the fit's own deck at (code 2, 0.9 uA) and (code 14, 0.5 uA) at tt and ff_hot. The second and third lines of the table were fitted offline with aegboost/fit.py to those transistor runs, and are not bench figures.

The model was made segment aware: each driver segment has its own R_on, I_0 and k_f, from code 8 up for the wide one, with alpha and I_x shared.

| fit points | tt code 0 / code 15 | ff_hot code 0 / code 15 |
|---|---|---|
| four: (2, 0.5), (6, 0.9), (8, 0.5), (14, 0.9) uA, bench | -92.6 / -70.1 mV | -63.8 / -107.5 mV |
| six: codes 2 and 14 at 0.5 and 0.9 uA, with (6, 0.9) and (8, 0.5), offline | -48.7 / -64.5 mV | -34.6 / -97.2 mV |
| codes 2 and 14 at 0.5 and 0.9 uA, one segment, offline | -35.2 / -42.7 mV | -33.1 / -163.7 mV |

Cause: with four points and four output constants the fit is exact and has nothing to average, so it put I_x at 1.0 uA (tt) and 1.7 uA (ff_hot) and alpha at 1.15 and 1.07. At code 15 the larger part of the error is the input current: the model's I_0 + k_f f, fitted at codes 8 and 14, gives 32.2 uA at tt and 64.3 uA at ff_hot at code 15, where the transistors draw 28.2 and 54.7 uA. The driver's edges take a larger share of the 312 ns half period at 1.6 MHz, so its charge per cycle falls, and the model's vin is 8 and 19 mV low. With the transistors' own vin the six-point model gives 1.727 V at ff_hot code 15 against 1.725 V.

Fix: six fit points, which meet model_lowest and model_chosen at tt and ff_hot in the offline fit. model_highest is still missed at both. A frequency term in the input current that falls off at the top codes would need a fit point above code 14, which the comparison at code 15 forbids, and was not tried.

At ss_cold the base segment does not hold 0.9 uA: the runs at code 2 and code 6 with 0.9 uA collapse to below 0.1 V from 1.30 V, so the fit there is meaningless (alpha 1.48, a negative k_f) and every model row at ss_cold is missed (doc/notes/search-trial-collapse.md).
