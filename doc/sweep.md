# Sizing sweep of the pump

This file is written by aegboost/sweep.py (`make sweep`, outside CI) from its run records in build/sweep. Edit the script, not this file.

**Every figure here is schematic**: each pump variant is the schematic of circuits/pump.sp typed out by the script with another PMOS switch width or flying capacitor (no extraction, so none of the drawn pump's well, wiring or bottom-plate capacitance), the clock driver is the schematic of circuits/clock_driver.sp, and the bench phases are ideal pulse sources behind a resistor. The signed-off benches simulate the drawn pump's extraction instead. Compare the variants with one another, not with the specification. For scale: the pump-alone bench of signoff/pump.toml gives the drawn pump's extraction (40 um, 16 units) 1.484 V at ss_cold code 8 after 300 us, still rising; its schematic here, in the same bench run on, is at 1.502 V after 13 windows (0.7 ms, settled). Short runs from 1.30 V overstate the level that a slow pump settles at.

## How it was run

- Bench phases: `make sweep` on commit dc2a981 with uncommitted changes (README.md, aegboost/datasheet.py, aegboost/fit.py, aegboost/model.py, aegboost/sweep.py, aegboost/top.py, benches/pump_alone.sp, circuits/pump.sp, doc/design_review.rst, doc/pump_layout.png, layout/merge_fingers.py, layout/pump.py, rtl/aegboost_ctrl.sv, rtl/aegboost_ctrl_reset_tb.sv, rtl/aegboost_ctrl_tb.sv, rtl/pump_model.sv, rtl/pump_model_tb.sv, tests/cases/ctrl_cases_tb.sv, tests/faults/ctrl_search_bound.patch, tests/faults/pump_merged_pwell.patch, tests/test_fit.py, tests/test_logic.py, tests/test_logic_cases.py, tests/test_top.py, doc/notes/driver-rail-injection.md, doc/notes/pump-resize-slow-corner.md); 48 runs, 0 failed, 7.3 CPU minutes (7.3 in ngspice), 2.7 minutes of wall time.
  - ss_cold: `signoff sim sweep/aegboost_sweep.toml sweep_phases --corner ss_cold -j 1 --out build/sweep/phases_ss_cold`, exit 0, 6.0 CPU minutes
  - ff_hot: `signoff sim sweep/aegboost_sweep.toml sweep_phases --corner ff_hot -j 1 --out build/sweep/phases_ff_hot`, exit 0, 1.3 CPU minutes
- With the driver: `make sweep` on commit dc2a981 with uncommitted changes (README.md, aegboost/datasheet.py, aegboost/fit.py, aegboost/model.py, aegboost/sweep.py, aegboost/top.py, benches/pump_alone.sp, circuits/pump.sp, doc/design_review.rst, doc/pump_layout.png, layout/merge_fingers.py, layout/pump.py, rtl/aegboost_ctrl.sv, rtl/aegboost_ctrl_reset_tb.sv, rtl/aegboost_ctrl_tb.sv, rtl/pump_model.sv, rtl/pump_model_tb.sv, tests/cases/ctrl_cases_tb.sv, tests/faults/ctrl_search_bound.patch, tests/faults/pump_merged_pwell.patch, tests/test_fit.py, tests/test_logic.py, tests/test_logic_cases.py, tests/test_top.py, doc/notes/driver-rail-injection.md, doc/notes/pump-resize-slow-corner.md); 36 runs, 0 failed, 76.0 CPU minutes (75.9 in ngspice), 27.0 minutes of wall time.
  - ss_cold: `signoff sim sweep/aegboost_sweep.toml sweep_driver --corner ss_cold -j 1 --out build/sweep/driver_ss_cold`, exit 0, 66.0 CPU minutes
  - ff_hot: `signoff sim sweep/aegboost_sweep.toml sweep_driver --corner ff_hot -j 1 --out build/sweep/driver_ff_hot`, exit 0, 10.0 CPU minutes

In all 84 runs, 83.4 CPU minutes and 29.7 minutes of wall time on three cores, inside the hour that the sweep may take, so the grid is the full one and was not cut.

Each run is one ngspice process with one thread in its own folder under build/sweep/PART_CORNER/spec/sweep_PART/CORNER/, at most three side by side. signoff sim runs each corner's bench (sweep/aegboost_sweep.toml) with that corner's models; the driver bench takes the driver from $SIGNOFF_NETLIST.

- Corners and codes: ss_cold (vin 0.35 V) at codes 8, 11 and 14, ff_hot (vin 0.45 V) at code 0; pump clock 3.2 MHz / (2 (16 - code)).
- Pump: NMOS switches 160 um (16 x 10 um, L 0.35 um) throughout; PMOS switches 20, 30 or 40 um in 10 um fingers (L 0.35 um), junctions as drawn in layout/pump.py (nf + 1 strips of 0.29 x 10 um, the source on the outer ones; at 20 um this gives 2.9 and 5.8 um2 where commit 0e028e6's circuits/pump.sp has 3.1 and 4.1); flying capacitors of 8, 12 or 16 MIM units of 30 x 105 um (50.4, 75.6 or 100.8 pF); output and input capacitors unchanged (32 and 16 units).
- Bench phases: two pulses from 0 to vin, 10 ns edges, 40 ns from one phase's fall to the other's rise, each through its source resistance; 2 kOhm harvester source at the corner's vin; 1 uA load; output started at 1.30 V with the stage nodes at 1.06, 0.83 and 0.59 V (benches/pump_alone.sp).
- With the driver: benches/pump_driver.inc (1.8 V clocks through the logic's buffers, the driver on the input through its 0 V meter, 2 kOhm source, load 1 uA x tanh(vout / 0.1 V), the same start) with the variant's `pump` in place of circuits/pump.sp.
- Settling: means over consecutive windows of whole pump periods, each the longer of 50 us and 10 periods (50 us at codes 8, 11 and 14, 100 us at code 0). A run is **settled** when its last two window means differ by less than **1 mV** and so did the two before them (three windows in a row, each within 1 mV of the one before), and stops there; after 40 windows it stops and is reported as not settled. The first window, which holds the start from the initial levels, is never compared. One pair of windows is not enough because the output, started at 1.30 V, can rise and fall back, and the windows on either side of that peak have nearly equal means: with one pair, 20 um and 8 units at ss_cold code 8 stopped at window means of 1.3189 and 1.3189 V, and that run, continued, was still falling at 1.0255 V after 4 ms; 30 um, 12 units and 1 kOhm at code 11 stopped at 1.4086 then 1.4084 V and, continued, ends near 1.3858 V. vout is the last window's mean and drift the last mean minus the one before; all other figures are means over the last window. Time step 10n.
- The bound leaves a slow approach short of its level: 'approach left' is what a geometric approach through the last three window means still has to go (drift x r / (1 - r), r the ratio of the last two steps), blank where those means are no such approach or r exceeds 0.95. Add it to vout for an estimate of the settled level; it is an extrapolation, not a simulated figure. A check by hand, three bench-phase decks of this sweep at ss_cold continued to 70 windows (3.5 ms), bore it out within 0.1 mV: 30 um, 12 units at code 14 (1.4370 V, +2.8 mV left, ends at 1.4398 V), 40 um, 12 units at code 11 (1.5007 V, +1.6, ends at 1.5023 V) and 20 um, 12 units at code 8 (1.2286 V, -8.0, ends at 1.2206 V).
- Efficiency, bench phases: vout x 1 uA / (vin_source x I_source + power delivered by the two phase sources), with vin_source the harvester source's value (the corner's vin) and I_source its current; the phase sources' power includes their series resistors.
- Efficiency, with the driver: vout x 1 uA / (vin x I_harvester), with vin the source's value, so the driver is counted. The column 'at node' divides by the mean of the input node instead (after the 2 kOhm source), as the pump_driver and top benches do.

## Failures

No run failed.

Runs not settled after 40 windows (last mean and drift in the tables):
- phases, ss_cold code 8, 20 um, 8 units, 500 Ohm: 1.0398 V, drift -1.15 mV
- phases, ss_cold code 8, 40 um, 16 units, 5000 Ohm: 0.5886 V, drift -16.27 mV
- phases, ss_cold code 11, 40 um, 16 units, 5000 Ohm: 0.5699 V, drift -16.65 mV
- phases, ss_cold code 14, 40 um, 16 units, 5000 Ohm: 0.3749 V, drift -20.97 mV
- driver, ss_cold code 8, 20 um, 8 units: 1.0153 V, drift -1.65 mV
- driver, ss_cold code 8, 20 um, 12 units: 1.0945 V, drift -1.08 mV
- driver, ss_cold code 8, 20 um, 16 units: 1.1198 V, drift -1.03 mV
- driver, ss_cold code 11, 20 um, 16 units: 1.1325 V, drift -0.99 mV
- driver, ss_cold code 14, 20 um, 8 units: 1.1408 V, drift -1.14 mV
- driver, ss_cold code 14, 20 um, 12 units: 1.1434 V, drift -1.30 mV
- driver, ss_cold code 14, 20 um, 16 units: 1.1476 V, drift -1.38 mV

## Bench phases, 500 Ohm phase sources

| corner | code | PMOS (um) | units (pF) | vout (V) | settled, windows | drift (mV) | approach left (mV) | I_source (uA) | phase power (uW) | efficiency (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 8 | 20 | 8 (50.4) | 1.0398 | no, 40 | -1.15 | -15.0 | 0.990 | 1.391 | 59.8 |
| ss_cold | 8 | 20 | 12 (75.6) | 1.2286 | yes, 29 | -0.89 | -8.0 | 0.991 | 1.400 | 70.3 |
| ss_cold | 8 | 20 | 16 (100.8) | 1.2927 | yes, 26 | -0.84 | -7.2 | 0.989 | 1.403 | 73.9 |
| ss_cold | 8 | 30 | 8 (50.4) | 1.2843 | yes, 22 | -0.87 | -6.4 | 0.992 | 1.401 | 73.4 |
| ss_cold | 8 | 30 | 12 (75.6) | 1.4084 | yes, 9 | -0.73 | -3.6 | 0.992 | 1.412 | 80.1 |
| ss_cold | 8 | 30 | 16 (100.8) | 1.4472 | yes, 6 | 0.31 | 0.6 | 1.004 | 1.428 | 81.3 |
| ss_cold | 8 | 40 | 8 (50.4) | 1.3622 | yes, 14 | -0.76 | -4.4 | 0.993 | 1.411 | 77.4 |
| ss_cold | 8 | 40 | 12 (75.6) | 1.4637 | yes, 12 | 0.64 | 2.4 | 1.007 | 1.437 | 81.8 |
| ss_cold | 8 | 40 | 16 (100.8) | 1.5021 | yes, 13 | 0.65 | 2.3 | 1.008 | 1.444 | 83.6 |
| ss_cold | 11 | 20 | 8 (50.4) | 1.1922 | yes, 28 | -0.82 | -6.5 | 0.993 | 1.409 | 67.9 |
| ss_cold | 11 | 20 | 12 (75.6) | 1.2826 | yes, 23 | -0.85 | -6.1 | 0.991 | 1.415 | 72.8 |
| ss_cold | 11 | 20 | 16 (100.8) | 1.3169 | yes, 23 | -0.80 | -6.0 | 0.990 | 1.418 | 74.6 |
| ss_cold | 11 | 30 | 8 (50.4) | 1.3895 | yes, 4 | -0.94 |  | 0.991 | 1.421 | 78.6 |
| ss_cold | 11 | 30 | 12 (75.6) | 1.4420 | yes, 9 | 0.74 | 2.8 | 1.008 | 1.448 | 80.1 |
| ss_cold | 11 | 30 | 16 (100.8) | 1.4653 | yes, 10 | 0.68 | 2.7 | 1.009 | 1.454 | 81.1 |
| ss_cold | 11 | 40 | 8 (50.4) | 1.4483 | yes, 12 | 0.69 | 2.2 | 1.006 | 1.453 | 80.2 |
| ss_cold | 11 | 40 | 12 (75.6) | 1.5007 | yes, 13 | 0.59 | 1.6 | 1.006 | 1.465 | 82.6 |
| ss_cold | 11 | 40 | 16 (100.8) | 1.5209 | yes, 13 | 0.63 | 1.8 | 1.008 | 1.473 | 83.3 |
| ss_cold | 14 | 20 | 8 (50.4) | 1.2217 | yes, 24 | -0.79 | -5.2 | 0.993 | 1.460 | 67.6 |
| ss_cold | 14 | 20 | 12 (75.6) | 1.2663 | yes, 24 | -0.80 | -5.7 | 0.992 | 1.467 | 69.8 |
| ss_cold | 14 | 20 | 16 (100.8) | 1.2870 | yes, 25 | -0.84 | -6.6 | 0.989 | 1.469 | 70.9 |
| ss_cold | 14 | 30 | 8 (50.4) | 1.4096 | yes, 8 | 0.73 | 2.4 | 1.006 | 1.506 | 75.9 |
| ss_cold | 14 | 30 | 12 (75.6) | 1.4370 | yes, 8 | 0.77 | 2.8 | 1.008 | 1.520 | 76.7 |
| ss_cold | 14 | 30 | 16 (100.8) | 1.4492 | yes, 6 | 0.75 | 2.5 | 1.009 | 1.526 | 77.1 |
| ss_cold | 14 | 40 | 8 (50.4) | 1.4760 | yes, 12 | 0.59 | 1.4 | 1.005 | 1.544 | 77.9 |
| ss_cold | 14 | 40 | 12 (75.6) | 1.4991 | yes, 12 | 0.67 | 1.7 | 1.007 | 1.560 | 78.4 |
| ss_cold | 14 | 40 | 16 (100.8) | 1.5092 | yes, 12 | 0.72 | 2.1 | 1.009 | 1.568 | 78.5 |
| ff_hot | 0 | 20 | 8 (50.4) | 1.5600 | yes, 7 | 0.28 | 0.2 | 1.001 | 3.144 | 43.4 |
| ff_hot | 0 | 20 | 12 (75.6) | 1.7450 | yes, 7 | 0.28 | 0.1 | 1.001 | 3.505 | 44.1 |
| ff_hot | 0 | 20 | 16 (100.8) | 1.8443 | yes, 7 | 0.15 | 0.1 | 1.000 | 3.770 | 43.7 |
| ff_hot | 0 | 30 | 8 (50.4) | 1.4904 | yes, 6 | 0.11 | 0.1 | 1.000 | 3.531 | 37.4 |
| ff_hot | 0 | 30 | 12 (75.6) | 1.6869 | yes, 7 | 0.17 | 0.1 | 1.000 | 3.995 | 38.0 |
| ff_hot | 0 | 30 | 16 (100.8) | 1.7979 | yes, 7 | 0.13 | 0.0 | 1.000 | 4.318 | 37.7 |
| ff_hot | 0 | 40 | 8 (50.4) | 1.4370 | yes, 5 | -0.26 | -0.1 | 1.000 | 3.857 | 33.4 |
| ff_hot | 0 | 40 | 12 (75.6) | 1.6336 | yes, 7 | 0.09 | 0.0 | 1.000 | 4.417 | 33.6 |
| ff_hot | 0 | 40 | 16 (100.8) | 1.7535 | yes, 7 | 0.10 | 0.0 | 1.000 | 4.799 | 33.4 |

## Bench phases, phase source resistance, 40 um PMOS, 16 units

| corner | code | phase source (Ohm) | vout (V) | settled, windows | drift (mV) | approach left (mV) | I_source (uA) | phase power (uW) | efficiency (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 8 | 500 | 1.5021 | yes, 13 | 0.65 | 2.3 | 1.008 | 1.444 | 83.6 |
| ss_cold | 8 | 1000 | 1.4575 | yes, 6 | 0.50 | 1.5 | 1.007 | 1.452 | 80.8 |
| ss_cold | 8 | 2000 | 1.3438 | yes, 26 | -0.86 | -8.5 | 0.988 | 1.440 | 75.3 |
| ss_cold | 8 | 5000 | 0.5886 | no, 40 | -16.27 |  | 0.761 | 1.229 | 39.4 |
| ss_cold | 11 | 500 | 1.5209 | yes, 13 | 0.63 | 1.8 | 1.008 | 1.473 | 83.3 |
| ss_cold | 11 | 1000 | 1.4735 | yes, 10 | 0.70 | 2.9 | 1.009 | 1.487 | 80.1 |
| ss_cold | 11 | 2000 | 1.3570 | yes, 24 | -0.82 | -7.4 | 0.988 | 1.477 | 74.4 |
| ss_cold | 11 | 5000 | 0.5699 | no, 40 | -16.65 |  | 0.755 | 1.259 | 37.4 |
| ss_cold | 14 | 500 | 1.5092 | yes, 12 | 0.72 | 2.1 | 1.009 | 1.568 | 78.5 |
| ss_cold | 14 | 1000 | 1.4538 | yes, 5 | 0.39 | 0.4 | 1.005 | 1.594 | 74.7 |
| ss_cold | 14 | 2000 | 1.2995 | yes, 31 | -0.91 | -11.0 | 0.987 | 1.600 | 66.8 |
| ss_cold | 14 | 5000 | 0.3749 | no, 40 | -20.97 |  | 0.692 | 1.331 | 23.8 |
| ff_hot | 0 | 500 | 1.7535 | yes, 7 | 0.10 | 0.0 | 1.000 | 4.799 | 33.4 |
| ff_hot | 0 | 1000 | 1.7520 | yes, 7 | 0.09 | 0.0 | 1.000 | 4.608 | 34.6 |
| ff_hot | 0 | 2000 | 1.7334 | yes, 6 | 0.22 | 0.1 | 1.001 | 4.392 | 35.8 |
| ff_hot | 0 | 5000 | 1.6540 | yes, 7 | 0.20 | 0.1 | 1.001 | 4.155 | 35.9 |

## With the clock driver

The driver runs used `circuits/clock_driver.sp` and `benches/pump_driver.inc` as they stood when the part started: `git diff --stat` gave no change against the index; nothing staged; last commit touching them dc2a981; sha256 circuits/clock_driver.sp 21f1a8a49993, benches/pump_driver.inc 1d57bfbe4670.
At ss_cold the bench's netlist (the driver) had sha256 9574b4fc93ca and its copy of pump_driver.inc 1d57bfbe4670.
At ff_hot the bench's netlist (the driver) had sha256 9574b4fc93ca and its copy of pump_driver.inc 1d57bfbe4670.

| corner | code | PMOS (um) | units (pF) | vout (V) | settled, windows | drift (mV) | approach left (mV) | I_harvester (uA) | driver supply (uA) | input node (V) | efficiency (%) | at node (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 8 | 20 | 8 (50.4) | 1.0153 | no, 40 | -1.65 | -29.2 | 7.165 | 6.178 | 0.3357 | 40.5 | 42.2 |
| ss_cold | 8 | 20 | 12 (75.6) | 1.0945 | no, 40 | -1.08 | -17.2 | 7.133 | 6.143 | 0.3357 | 43.8 | 45.7 |
| ss_cold | 8 | 20 | 16 (100.8) | 1.1198 | no, 40 | -1.03 | -16.3 | 7.101 | 6.113 | 0.3358 | 45.1 | 47.0 |
| ss_cold | 8 | 30 | 8 (50.4) | 1.2707 | yes, 16 | -0.90 | -9.0 | 7.192 | 6.199 | 0.3356 | 50.5 | 52.6 |
| ss_cold | 8 | 30 | 12 (75.6) | 1.3085 | yes, 4 | 0.93 |  | 7.228 | 6.213 | 0.3355 | 51.7 | 54.0 |
| ss_cold | 8 | 30 | 16 (100.8) | 1.3274 | yes, 14 | 0.90 | 9.4 | 7.198 | 6.185 | 0.3356 | 52.7 | 55.0 |
| ss_cold | 8 | 40 | 8 (50.4) | 1.3403 | yes, 15 | 0.84 | 6.9 | 7.263 | 6.255 | 0.3355 | 52.7 | 55.0 |
| ss_cold | 8 | 40 | 12 (75.6) | 1.3909 | yes, 22 | 0.78 | 5.7 | 7.234 | 6.224 | 0.3355 | 54.9 | 57.3 |
| ss_cold | 8 | 40 | 16 (100.8) | 1.4050 | yes, 24 | 0.80 | 6.3 | 7.217 | 6.205 | 0.3356 | 55.6 | 58.0 |
| ss_cold | 11 | 20 | 8 (50.4) | 1.1218 | yes, 37 | -0.90 | -12.5 | 8.365 | 7.371 | 0.3333 | 38.3 | 40.2 |
| ss_cold | 11 | 20 | 12 (75.6) | 1.1308 | yes, 39 | -0.89 | -13.1 | 8.303 | 7.311 | 0.3334 | 38.9 | 40.9 |
| ss_cold | 11 | 20 | 16 (100.8) | 1.1325 | no, 40 | -0.99 | -17.7 | 8.262 | 7.273 | 0.3335 | 39.2 | 41.1 |
| ss_cold | 11 | 30 | 8 (50.4) | 1.3308 | yes, 15 | 0.85 | 6.6 | 8.427 | 7.418 | 0.3331 | 45.1 | 47.4 |
| ss_cold | 11 | 30 | 12 (75.6) | 1.3363 | yes, 17 | 0.85 | 8.9 | 8.374 | 7.363 | 0.3333 | 45.6 | 47.9 |
| ss_cold | 11 | 30 | 16 (100.8) | 1.3341 | yes, 17 | 0.90 | 8.3 | 8.349 | 7.336 | 0.3333 | 45.7 | 47.9 |
| ss_cold | 11 | 40 | 8 (50.4) | 1.4042 | yes, 21 | 0.75 | 4.3 | 8.452 | 7.444 | 0.3331 | 47.5 | 49.9 |
| ss_cold | 11 | 40 | 12 (75.6) | 1.4099 | yes, 23 | 0.76 | 5.0 | 8.401 | 7.391 | 0.3332 | 47.9 | 50.4 |
| ss_cold | 11 | 40 | 16 (100.8) | 1.4085 | yes, 24 | 0.86 | 6.7 | 8.378 | 7.365 | 0.3332 | 48.0 | 50.4 |
| ss_cold | 14 | 20 | 8 (50.4) | 1.1408 | no, 40 | -1.14 |  | 12.446 | 11.450 | 0.3251 | 26.2 | 28.2 |
| ss_cold | 14 | 20 | 12 (75.6) | 1.1434 | no, 40 | -1.30 |  | 12.395 | 11.404 | 0.3252 | 26.4 | 28.4 |
| ss_cold | 14 | 20 | 16 (100.8) | 1.1476 | no, 40 | -1.38 |  | 12.368 | 11.380 | 0.3253 | 26.5 | 28.5 |
| ss_cold | 14 | 30 | 8 (50.4) | 1.3183 | yes, 17 | 0.84 | 9.0 | 12.475 | 11.464 | 0.3251 | 30.2 | 32.5 |
| ss_cold | 14 | 30 | 12 (75.6) | 1.3134 | yes, 17 | 0.88 | 11.4 | 12.431 | 11.417 | 0.3251 | 30.2 | 32.5 |
| ss_cold | 14 | 30 | 16 (100.8) | 1.3088 | yes, 16 | 0.93 | 16.4 | 12.412 | 11.395 | 0.3252 | 30.1 | 32.4 |
| ss_cold | 14 | 40 | 8 (50.4) | 1.3833 | yes, 24 | 0.81 | 6.4 | 12.494 | 11.483 | 0.3250 | 31.6 | 34.1 |
| ss_cold | 14 | 40 | 12 (75.6) | 1.3799 | yes, 26 | 0.88 | 8.2 | 12.450 | 11.437 | 0.3251 | 31.7 | 34.1 |
| ss_cold | 14 | 40 | 16 (100.8) | 1.3772 | yes, 28 | 0.89 | 13.9 | 12.430 | 11.414 | 0.3251 | 31.7 | 34.1 |
| ff_hot | 0 | 20 | 8 (50.4) | 1.5635 | yes, 8 | 0.27 | 0.2 | 9.651 | 8.650 | 0.4307 | 36.0 | 37.6 |
| ff_hot | 0 | 20 | 12 (75.6) | 1.7484 | yes, 8 | 0.16 | 0.1 | 10.149 | 9.149 | 0.4297 | 38.3 | 40.1 |
| ff_hot | 0 | 20 | 16 (100.8) | 1.8445 | yes, 8 | 0.08 | 0.0 | 10.584 | 9.583 | 0.4288 | 38.7 | 40.6 |
| ff_hot | 0 | 30 | 8 (50.4) | 1.4892 | yes, 7 | 0.25 | 0.1 | 10.483 | 9.483 | 0.4290 | 31.6 | 33.1 |
| ff_hot | 0 | 30 | 12 (75.6) | 1.6881 | yes, 8 | 0.12 | 0.1 | 11.053 | 10.053 | 0.4279 | 33.9 | 35.7 |
| ff_hot | 0 | 30 | 16 (100.8) | 1.7968 | yes, 7 | 0.27 | 0.1 | 11.518 | 10.517 | 0.4270 | 34.7 | 36.5 |
| ff_hot | 0 | 40 | 8 (50.4) | 1.4304 | yes, 6 | 0.20 | 0.1 | 11.271 | 10.271 | 0.4275 | 28.2 | 29.7 |
| ff_hot | 0 | 40 | 12 (75.6) | 1.6315 | yes, 7 | 0.23 | 0.1 | 11.939 | 10.938 | 0.4261 | 30.4 | 32.1 |
| ff_hot | 0 | 40 | 16 (100.8) | 1.7502 | yes, 7 | 0.21 | 0.1 | 12.445 | 11.445 | 0.4251 | 31.3 | 33.1 |

## Runs

| part | run | corner | window (us) | CPU (s) | result |
|---|---|---|---|---|---|
| phases | code8_p20_u8_r500 | ss_cold | 50.0 | 21 | judged |
| phases | code8_p20_u12_r500 | ss_cold | 50.0 | 17 | judged |
| phases | code8_p20_u16_r500 | ss_cold | 50.0 | 16 | judged |
| phases | code8_p30_u8_r500 | ss_cold | 50.0 | 14 | judged |
| phases | code8_p30_u12_r500 | ss_cold | 50.0 | 5 | judged |
| phases | code8_p30_u16_r500 | ss_cold | 50.0 | 4 | judged |
| phases | code8_p40_u8_r500 | ss_cold | 50.0 | 7 | judged |
| phases | code8_p40_u12_r500 | ss_cold | 50.0 | 7 | judged |
| phases | code8_p40_u16_r500 | ss_cold | 50.0 | 7 | judged |
| phases | code8_p40_u16_r1000 | ss_cold | 50.0 | 4 | judged |
| phases | code8_p40_u16_r2000 | ss_cold | 50.0 | 14 | judged |
| phases | code8_p40_u16_r5000 | ss_cold | 50.0 | 19 | judged |
| phases | code11_p20_u8_r500 | ss_cold | 50.0 | 15 | judged |
| phases | code11_p20_u12_r500 | ss_cold | 50.0 | 11 | judged |
| phases | code11_p20_u16_r500 | ss_cold | 50.0 | 11 | judged |
| phases | code11_p30_u8_r500 | ss_cold | 50.0 | 2 | judged |
| phases | code11_p30_u12_r500 | ss_cold | 50.0 | 4 | judged |
| phases | code11_p30_u16_r500 | ss_cold | 50.0 | 5 | judged |
| phases | code11_p40_u8_r500 | ss_cold | 50.0 | 6 | judged |
| phases | code11_p40_u12_r500 | ss_cold | 50.0 | 6 | judged |
| phases | code11_p40_u16_r500 | ss_cold | 50.0 | 7 | judged |
| phases | code11_p40_u16_r1000 | ss_cold | 50.0 | 5 | judged |
| phases | code11_p40_u16_r2000 | ss_cold | 50.0 | 14 | judged |
| phases | code11_p40_u16_r5000 | ss_cold | 50.0 | 18 | judged |
| phases | code14_p20_u8_r500 | ss_cold | 50.0 | 14 | judged |
| phases | code14_p20_u12_r500 | ss_cold | 50.0 | 14 | judged |
| phases | code14_p20_u16_r500 | ss_cold | 50.0 | 14 | judged |
| phases | code14_p30_u8_r500 | ss_cold | 50.0 | 5 | judged |
| phases | code14_p30_u12_r500 | ss_cold | 50.0 | 6 | judged |
| phases | code14_p30_u16_r500 | ss_cold | 50.0 | 4 | judged |
| phases | code14_p40_u8_r500 | ss_cold | 50.0 | 8 | judged |
| phases | code14_p40_u12_r500 | ss_cold | 50.0 | 7 | judged |
| phases | code14_p40_u16_r500 | ss_cold | 50.0 | 7 | judged |
| phases | code14_p40_u16_r1000 | ss_cold | 50.0 | 3 | judged |
| phases | code14_p40_u16_r2000 | ss_cold | 50.0 | 16 | judged |
| phases | code14_p40_u16_r5000 | ss_cold | 50.0 | 23 | judged |
| phases | code0_p20_u8_r500 | ff_hot | 100.0 | 7 | judged |
| phases | code0_p20_u12_r500 | ff_hot | 100.0 | 6 | judged |
| phases | code0_p20_u16_r500 | ff_hot | 100.0 | 6 | judged |
| phases | code0_p30_u8_r500 | ff_hot | 100.0 | 6 | judged |
| phases | code0_p30_u12_r500 | ff_hot | 100.0 | 7 | judged |
| phases | code0_p30_u16_r500 | ff_hot | 100.0 | 6 | judged |
| phases | code0_p40_u8_r500 | ff_hot | 100.0 | 5 | judged |
| phases | code0_p40_u12_r500 | ff_hot | 100.0 | 8 | judged |
| phases | code0_p40_u16_r500 | ff_hot | 100.0 | 7 | judged |
| phases | code0_p40_u16_r1000 | ff_hot | 100.0 | 6 | judged |
| phases | code0_p40_u16_r2000 | ff_hot | 100.0 | 6 | judged |
| phases | code0_p40_u16_r5000 | ff_hot | 100.0 | 7 | judged |
| driver | code8_p20_u8 | ss_cold | 50.0 | 189 | judged |
| driver | code8_p20_u12 | ss_cold | 50.0 | 185 | judged |
| driver | code8_p20_u16 | ss_cold | 50.0 | 185 | judged |
| driver | code8_p30_u8 | ss_cold | 50.0 | 76 | judged |
| driver | code8_p30_u12 | ss_cold | 50.0 | 23 | judged |
| driver | code8_p30_u16 | ss_cold | 50.0 | 63 | judged |
| driver | code8_p40_u8 | ss_cold | 50.0 | 68 | judged |
| driver | code8_p40_u12 | ss_cold | 50.0 | 97 | judged |
| driver | code8_p40_u16 | ss_cold | 50.0 | 105 | judged |
| driver | code11_p20_u8 | ss_cold | 50.0 | 190 | judged |
| driver | code11_p20_u12 | ss_cold | 50.0 | 195 | judged |
| driver | code11_p20_u16 | ss_cold | 50.0 | 202 | judged |
| driver | code11_p30_u8 | ss_cold | 50.0 | 82 | judged |
| driver | code11_p30_u12 | ss_cold | 50.0 | 89 | judged |
| driver | code11_p30_u16 | ss_cold | 50.0 | 87 | judged |
| driver | code11_p40_u8 | ss_cold | 50.0 | 103 | judged |
| driver | code11_p40_u12 | ss_cold | 50.0 | 107 | judged |
| driver | code11_p40_u16 | ss_cold | 50.0 | 114 | judged |
| driver | code14_p20_u8 | ss_cold | 50.0 | 291 | judged |
| driver | code14_p20_u12 | ss_cold | 50.0 | 282 | judged |
| driver | code14_p20_u16 | ss_cold | 50.0 | 286 | judged |
| driver | code14_p30_u8 | ss_cold | 50.0 | 118 | judged |
| driver | code14_p30_u12 | ss_cold | 50.0 | 118 | judged |
| driver | code14_p30_u16 | ss_cold | 50.0 | 108 | judged |
| driver | code14_p40_u8 | ss_cold | 50.0 | 177 | judged |
| driver | code14_p40_u12 | ss_cold | 50.0 | 200 | judged |
| driver | code14_p40_u16 | ss_cold | 50.0 | 215 | judged |
| driver | code0_p20_u8 | ff_hot | 100.0 | 73 | judged |
| driver | code0_p20_u12 | ff_hot | 100.0 | 75 | judged |
| driver | code0_p20_u16 | ff_hot | 100.0 | 73 | judged |
| driver | code0_p30_u8 | ff_hot | 100.0 | 61 | judged |
| driver | code0_p30_u12 | ff_hot | 100.0 | 73 | judged |
| driver | code0_p30_u16 | ff_hot | 100.0 | 65 | judged |
| driver | code0_p40_u8 | ff_hot | 100.0 | 56 | judged |
| driver | code0_p40_u12 | ff_hot | 100.0 | 64 | judged |
| driver | code0_p40_u16 | ff_hot | 100.0 | 60 | judged |
