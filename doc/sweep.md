# Sizing sweep of the pump

This file is written by aegboost/sweep.py (`make sweep`, outside CI) from its run records in build/sweep. Edit the script, not this file.

**Every figure here is schematic**: each pump variant is the schematic of circuits/pump.sp typed out by the script with another PMOS switch width or flying capacitor (no extraction, so none of the drawn pump's well, wiring or bottom-plate capacitance), the clock driver is the schematic of circuits/clock_driver.sp, and the bench phases are ideal pulse sources behind a resistor. The signed-off benches simulate the drawn pump's extraction instead. Compare the variants with one another, not with the specification. For scale: the README's pump-alone row gives the drawn pump's extraction (20 um, 8 units) 1.223 V at ss_cold code 8 after 300 us, still falling; its schematic here, in the same bench run on, is at 1.040 V after 40 windows (2.0 ms, not settled). Short runs from 1.30 V overstate the level that a slow pump settles at.

## How it was run

- Bench phases: `make sweep PART=phases` on commit 0e028e6 with uncommitted changes (Makefile, README.md, benches/control_logic.sp, benches/harness.inc, circuits/pump.sp, doc/pump_layout.png, layout/merge_fingers.py, layout/pump.py, rtl/aegboost_ctrl.sv, rtl/aegboost_ctrl_reset_tb.sv, rtl/aegboost_ctrl_tb.sv, rtl/pump_model_tb.sv, tests/cases/ctrl_cases_tb.sv, tests/faults/ctrl_search_bound.patch, tests/faults/pump_merged_pwell.patch, tests/test_logic_cases.py, aegboost/sweep.py, doc/sweep.md, sweep/, tests/test_sweep.py); 36 runs, 0 failed, 5.2 CPU minutes (5.1 in ngspice), 1.9 minutes of wall time.
  - ss_cold: `signoff sim sweep/aegboost_sweep.toml sweep_phases --corner ss_cold -j 1 --out build/sweep/phases_ss_cold`, exit 0, 4.4 CPU minutes
  - ff_hot: `signoff sim sweep/aegboost_sweep.toml sweep_phases --corner ff_hot -j 1 --out build/sweep/phases_ff_hot`, exit 0, 0.8 CPU minutes
- With the driver: `make sweep PART=driver` on commit 0e028e6 with uncommitted changes (Makefile, README.md, benches/control_logic.sp, benches/harness.inc, circuits/pump.sp, doc/pump_layout.png, layout/merge_fingers.py, layout/pump.py, rtl/aegboost_ctrl.sv, rtl/aegboost_ctrl_reset_tb.sv, rtl/aegboost_ctrl_tb.sv, rtl/pump_model_tb.sv, tests/cases/ctrl_cases_tb.sv, tests/faults/ctrl_search_bound.patch, tests/faults/pump_merged_pwell.patch, tests/test_logic_cases.py, aegboost/sweep.py, doc/sweep.md, sweep/, tests/test_sweep.py); 24 runs, 0 failed, 20.3 CPU minutes (20.2 in ngspice), 7.1 minutes of wall time.
  - ss_cold: `signoff sim sweep/aegboost_sweep.toml sweep_driver --corner ss_cold -j 1 --out build/sweep/driver_ss_cold`, exit 0, 18.1 CPU minutes
  - ff_hot: `signoff sim sweep/aegboost_sweep.toml sweep_driver --corner ff_hot -j 1 --out build/sweep/driver_ff_hot`, exit 0, 2.2 CPU minutes

In all 60 runs, 25.5 CPU minutes and 9.0 minutes of wall time on three cores, inside the hour that the sweep may take, so the grid is the full one and was not cut.

Each run is one ngspice process with one thread in its own folder under build/sweep/PART_CORNER/spec/sweep_PART/CORNER/, at most three side by side. signoff sim runs each corner's bench (sweep/aegboost_sweep.toml) with that corner's models; the driver bench takes the driver from $SIGNOFF_NETLIST.

- Corners and codes: ss_cold (vin 0.35 V) at codes 8, 11 and 14, ff_hot (vin 0.45 V) at code 0; pump clock 3.2 MHz / (2 (16 - code)).
- Pump: NMOS switches 160 um (16 x 10 um, L 0.35 um) throughout; PMOS switches 20, 30 or 40 um in 10 um fingers (L 0.35 um), junctions as drawn in layout/pump.py (nf + 1 strips of 0.29 x 10 um, the source on the outer ones; at 20 um this gives 2.9 and 5.8 um2 where commit 0e028e6's circuits/pump.sp has 3.1 and 4.1); flying capacitors of 8 or 12 MIM units of 30 x 105 um (50.4 or 75.6 pF); output and input capacitors unchanged (32 and 16 units).
- Bench phases: two pulses from 0 to vin, 10 ns edges, 40 ns from one phase's fall to the other's rise, each through its source resistance; 2 kOhm harvester source at the corner's vin; 1 uA load; output started at 1.30 V with the stage nodes at 1.06, 0.83 and 0.59 V (benches/pump_alone.sp).
- With the driver: benches/pump_driver.inc (1.8 V clocks through the logic's buffers, the driver on the input through its 0 V meter, 2 kOhm source, load 1 uA x tanh(vout / 0.1 V), the same start) with the variant's `pump` in place of circuits/pump.sp.
- Settling: means over consecutive windows of whole pump periods, each the longer of 50 us and 10 periods (50 us at codes 8, 11 and 14, 100 us at code 0). A run is **settled** when its last two window means differ by less than **1 mV** and so did the two before them (three windows in a row, each within 1 mV of the one before), and stops there; after 40 windows it stops and is reported as not settled. The first window, which holds the start from the initial levels, is never compared. One pair of windows is not enough because the output, started at 1.30 V, can rise and fall back, and the windows on either side of that peak have nearly equal means: with one pair, 20 um and 8 units at ss_cold code 8 stopped at window means of 1.3189 and 1.3189 V, and that run, continued, was still falling at 1.0255 V after 4 ms; 30 um, 12 units and 1 kOhm at code 11 stopped at 1.4086 then 1.4084 V and, continued, ends near 1.3858 V. vout is the last window's mean and drift the last mean minus the one before; all other figures are means over the last window. Time step 10n.
- The bound leaves a slow approach short of its level: 'approach left' is what a geometric approach through the last three window means still has to go (drift x r / (1 - r), r the ratio of the last two steps), blank where those means are no such approach or r exceeds 0.95. Add it to vout for an estimate of the settled level; it is an extrapolation, not a simulated figure. A check by hand, three bench-phase decks of this sweep at ss_cold continued to 70 windows (3.5 ms), bore it out within 0.1 mV: 30 um, 12 units at code 14 (1.4370 V, +2.8 mV left, ends at 1.4398 V), 40 um, 12 units at code 11 (1.5007 V, +1.6, ends at 1.5023 V) and 20 um, 12 units at code 8 (1.2286 V, -8.0, ends at 1.2206 V).
- With the driver, 18 of 24 runs end with the output collapsed below 0.3 V (ss_cold code 8, ss_cold code 11, ss_cold code 14). There the bench's load draws only 1 uA x tanh(vout / 0.1 V), under 1 uA; their efficiencies still use 1 uA, as the formula below says, and show only the collapse.
- Efficiency, bench phases: vout x 1 uA / (vin_source x I_source + power delivered by the two phase sources), with vin_source the harvester source's value (the corner's vin) and I_source its current; the phase sources' power includes their series resistors.
- Efficiency, with the driver: vout x 1 uA / (vin x I_harvester), with vin the source's value, so the driver is counted. The column 'at node' divides by the mean of the input node instead (after the 2 kOhm source), as the pump_driver and top benches do.

## Failures

No run failed.

Runs not settled after 40 windows (last mean and drift in the tables):
- phases, ss_cold code 8, 20 um, 8 units, 500 Ohm: 1.0398 V, drift -1.15 mV
- phases, ss_cold code 8, 30 um, 12 units, 2000 Ohm: 1.1790 V, drift -0.97 mV
- phases, ss_cold code 8, 30 um, 12 units, 5000 Ohm: 0.3329 V, drift -20.43 mV
- phases, ss_cold code 11, 30 um, 12 units, 5000 Ohm: 0.3393 V, drift -20.20 mV
- phases, ss_cold code 14, 30 um, 12 units, 5000 Ohm: 0.1404 V, drift -24.73 mV
- driver, ss_cold code 8, 30 um, 12 units: 0.0996 V, drift -1.34 mV
- driver, ss_cold code 8, 40 um, 12 units: 0.1005 V, drift -1.80 mV

## Bench phases, 500 Ohm phase sources

| corner | code | PMOS (um) | units (pF) | vout (V) | settled, windows | drift (mV) | approach left (mV) | I_source (uA) | phase power (uW) | efficiency (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 8 | 20 | 8 (50.4) | 1.0398 | no, 40 | -1.15 | -15.0 | 0.990 | 1.391 | 59.8 |
| ss_cold | 8 | 20 | 12 (75.6) | 1.2286 | yes, 29 | -0.89 | -8.0 | 0.991 | 1.400 | 70.3 |
| ss_cold | 8 | 30 | 8 (50.4) | 1.2843 | yes, 22 | -0.87 | -6.4 | 0.992 | 1.401 | 73.4 |
| ss_cold | 8 | 30 | 12 (75.6) | 1.4084 | yes, 9 | -0.73 | -3.6 | 0.992 | 1.412 | 80.1 |
| ss_cold | 8 | 40 | 8 (50.4) | 1.3622 | yes, 14 | -0.76 | -4.4 | 0.993 | 1.411 | 77.4 |
| ss_cold | 8 | 40 | 12 (75.6) | 1.4637 | yes, 12 | 0.64 | 2.4 | 1.007 | 1.437 | 81.8 |
| ss_cold | 11 | 20 | 8 (50.4) | 1.1922 | yes, 28 | -0.82 | -6.5 | 0.993 | 1.409 | 67.9 |
| ss_cold | 11 | 20 | 12 (75.6) | 1.2826 | yes, 23 | -0.85 | -6.1 | 0.991 | 1.415 | 72.8 |
| ss_cold | 11 | 30 | 8 (50.4) | 1.3895 | yes, 4 | -0.94 |  | 0.991 | 1.421 | 78.6 |
| ss_cold | 11 | 30 | 12 (75.6) | 1.4420 | yes, 9 | 0.74 | 2.8 | 1.008 | 1.448 | 80.1 |
| ss_cold | 11 | 40 | 8 (50.4) | 1.4483 | yes, 12 | 0.69 | 2.2 | 1.006 | 1.453 | 80.2 |
| ss_cold | 11 | 40 | 12 (75.6) | 1.5007 | yes, 13 | 0.59 | 1.6 | 1.006 | 1.465 | 82.6 |
| ss_cold | 14 | 20 | 8 (50.4) | 1.2217 | yes, 24 | -0.79 | -5.2 | 0.993 | 1.460 | 67.6 |
| ss_cold | 14 | 20 | 12 (75.6) | 1.2663 | yes, 24 | -0.80 | -5.7 | 0.992 | 1.467 | 69.8 |
| ss_cold | 14 | 30 | 8 (50.4) | 1.4096 | yes, 8 | 0.73 | 2.4 | 1.006 | 1.506 | 75.9 |
| ss_cold | 14 | 30 | 12 (75.6) | 1.4370 | yes, 8 | 0.77 | 2.8 | 1.008 | 1.520 | 76.7 |
| ss_cold | 14 | 40 | 8 (50.4) | 1.4760 | yes, 12 | 0.59 | 1.4 | 1.005 | 1.544 | 77.9 |
| ss_cold | 14 | 40 | 12 (75.6) | 1.4991 | yes, 12 | 0.67 | 1.7 | 1.007 | 1.560 | 78.4 |
| ff_hot | 0 | 20 | 8 (50.4) | 1.5600 | yes, 7 | 0.28 | 0.2 | 1.001 | 3.144 | 43.4 |
| ff_hot | 0 | 20 | 12 (75.6) | 1.7450 | yes, 7 | 0.28 | 0.1 | 1.001 | 3.505 | 44.1 |
| ff_hot | 0 | 30 | 8 (50.4) | 1.4904 | yes, 6 | 0.11 | 0.1 | 1.000 | 3.531 | 37.4 |
| ff_hot | 0 | 30 | 12 (75.6) | 1.6869 | yes, 7 | 0.17 | 0.1 | 1.000 | 3.995 | 38.0 |
| ff_hot | 0 | 40 | 8 (50.4) | 1.4370 | yes, 5 | -0.26 | -0.1 | 1.000 | 3.857 | 33.4 |
| ff_hot | 0 | 40 | 12 (75.6) | 1.6336 | yes, 7 | 0.09 | 0.0 | 1.000 | 4.417 | 33.6 |

## Bench phases, phase source resistance, 30 um PMOS, 12 units

| corner | code | phase source (Ohm) | vout (V) | settled, windows | drift (mV) | approach left (mV) | I_source (uA) | phase power (uW) | efficiency (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 8 | 500 | 1.4084 | yes, 9 | -0.73 | -3.6 | 0.992 | 1.412 | 80.1 |
| ss_cold | 8 | 1000 | 1.3501 | yes, 19 | -0.77 | -5.1 | 0.991 | 1.420 | 76.4 |
| ss_cold | 8 | 2000 | 1.1790 | no, 40 | -0.97 | -14.7 | 0.989 | 1.425 | 66.6 |
| ss_cold | 8 | 5000 | 0.3329 | no, 40 | -20.43 |  | 0.752 | 1.201 | 22.7 |
| ss_cold | 11 | 500 | 1.4420 | yes, 9 | 0.74 | 2.8 | 1.008 | 1.448 | 80.1 |
| ss_cold | 11 | 1000 | 1.3897 | yes, 13 | -0.75 | -3.8 | 0.992 | 1.447 | 77.5 |
| ss_cold | 11 | 2000 | 1.2268 | yes, 34 | -0.85 | -9.8 | 0.990 | 1.456 | 68.0 |
| ss_cold | 11 | 5000 | 0.3393 | no, 40 | -20.20 |  | 0.754 | 1.234 | 22.6 |
| ss_cold | 14 | 500 | 1.4370 | yes, 8 | 0.77 | 2.8 | 1.008 | 1.520 | 76.7 |
| ss_cold | 14 | 1000 | 1.3735 | yes, 15 | -0.74 | -4.2 | 0.992 | 1.540 | 72.8 |
| ss_cold | 14 | 2000 | 1.1671 | yes, 40 | -0.91 | -13.1 | 0.989 | 1.564 | 61.1 |
| ss_cold | 14 | 5000 | 0.1404 | no, 40 | -24.73 |  | 0.699 | 1.302 | 9.1 |
| ff_hot | 0 | 500 | 1.6869 | yes, 7 | 0.17 | 0.1 | 1.000 | 3.995 | 38.0 |
| ff_hot | 0 | 1000 | 1.6881 | yes, 7 | 0.18 | 0.1 | 1.000 | 3.876 | 39.0 |
| ff_hot | 0 | 2000 | 1.6801 | yes, 7 | 0.15 | 0.1 | 1.000 | 3.720 | 40.3 |
| ff_hot | 0 | 5000 | 1.6183 | yes, 7 | 0.15 | 0.1 | 1.000 | 3.579 | 40.2 |

## With the clock driver

The driver runs used `circuits/clock_driver.sp` and `benches/pump_driver.inc` as they stood when the part started: `git diff --stat` gave no change against the index; nothing staged; last commit touching them 7f99f03; sha256 circuits/clock_driver.sp 8b1a1f4ccc3e, benches/pump_driver.inc 357322a321ad.
At ss_cold the bench's netlist (the driver) had sha256 7262744837d1 and its copy of pump_driver.inc 357322a321ad.
At ff_hot the bench's netlist (the driver) had sha256 7262744837d1 and its copy of pump_driver.inc 357322a321ad.

| corner | code | PMOS (um) | units (pF) | vout (V) | settled, windows | drift (mV) | approach left (mV) | I_harvester (uA) | driver supply (uA) | input node (V) | efficiency (%) | at node (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 8 | 20 | 8 (50.4) | 0.0883 | yes, 32 | -0.69 | -2.7 | 4.886 | 4.231 | 0.3402 | 5.2 | 5.3 |
| ss_cold | 8 | 20 | 12 (75.6) | 0.0941 | yes, 38 | -0.81 | -3.9 | 4.960 | 4.295 | 0.3401 | 5.4 | 5.6 |
| ss_cold | 8 | 30 | 8 (50.4) | 0.0910 | yes, 35 | -0.68 | -2.8 | 4.953 | 4.292 | 0.3401 | 5.2 | 5.4 |
| ss_cold | 8 | 30 | 12 (75.6) | 0.0996 | no, 40 | -1.34 | -4.3 | 5.032 | 4.366 | 0.3399 | 5.7 | 5.8 |
| ss_cold | 8 | 40 | 8 (50.4) | 0.0908 | yes, 35 | -0.74 | -2.5 | 4.974 | 4.316 | 0.3401 | 5.2 | 5.4 |
| ss_cold | 8 | 40 | 12 (75.6) | 0.1005 | no, 40 | -1.80 | -4.7 | 5.055 | 4.394 | 0.3399 | 5.7 | 5.8 |
| ss_cold | 11 | 20 | 8 (50.4) | 0.0829 | yes, 30 | -0.72 | -2.7 | 5.591 | 4.963 | 0.3388 | 4.2 | 4.4 |
| ss_cold | 11 | 20 | 12 (75.6) | 0.0865 | yes, 35 | -0.79 | -3.8 | 5.612 | 4.986 | 0.3388 | 4.4 | 4.5 |
| ss_cold | 11 | 30 | 8 (50.4) | 0.0851 | yes, 33 | -0.66 | -2.7 | 5.654 | 5.022 | 0.3387 | 4.3 | 4.4 |
| ss_cold | 11 | 30 | 12 (75.6) | 0.0889 | yes, 39 | -0.71 | -3.6 | 5.678 | 5.048 | 0.3386 | 4.5 | 4.6 |
| ss_cold | 11 | 40 | 8 (50.4) | 0.0846 | yes, 33 | -0.69 | -2.5 | 5.675 | 5.048 | 0.3387 | 4.3 | 4.4 |
| ss_cold | 11 | 40 | 12 (75.6) | 0.0887 | yes, 39 | -0.78 | -3.3 | 5.700 | 5.076 | 0.3386 | 4.4 | 4.6 |
| ss_cold | 14 | 20 | 8 (50.4) | 0.0562 | yes, 23 | -0.69 | -2.6 | 8.025 | 7.581 | 0.3340 | 2.0 | 2.1 |
| ss_cold | 14 | 20 | 12 (75.6) | 0.0588 | yes, 26 | -0.80 | -3.8 | 8.024 | 7.591 | 0.3340 | 2.1 | 2.2 |
| ss_cold | 14 | 30 | 8 (50.4) | 0.0575 | yes, 24 | -0.63 | -2.3 | 8.055 | 7.619 | 0.3339 | 2.0 | 2.1 |
| ss_cold | 14 | 30 | 12 (75.6) | 0.0603 | yes, 27 | -0.76 | -3.0 | 8.056 | 7.629 | 0.3339 | 2.1 | 2.2 |
| ss_cold | 14 | 40 | 8 (50.4) | 0.0569 | yes, 24 | -0.60 | -2.2 | 8.064 | 7.638 | 0.3339 | 2.0 | 2.1 |
| ss_cold | 14 | 40 | 12 (75.6) | 0.0597 | yes, 27 | -0.72 | -2.3 | 8.066 | 7.649 | 0.3339 | 2.1 | 2.2 |
| ff_hot | 0 | 20 | 8 (50.4) | 1.5579 | yes, 8 | 0.28 | 0.2 | 10.982 | 9.981 | 0.4280 | 31.5 | 33.1 |
| ff_hot | 0 | 20 | 12 (75.6) | 1.7426 | yes, 8 | 0.18 | 0.1 | 11.454 | 10.455 | 0.4271 | 33.8 | 35.6 |
| ff_hot | 0 | 30 | 8 (50.4) | 1.4833 | yes, 7 | 0.26 | 0.1 | 11.821 | 10.820 | 0.4264 | 27.9 | 29.4 |
| ff_hot | 0 | 30 | 12 (75.6) | 1.6820 | yes, 8 | 0.12 | 0.1 | 12.364 | 11.363 | 0.4253 | 30.2 | 32.0 |
| ff_hot | 0 | 40 | 8 (50.4) | 1.4238 | yes, 6 | 0.18 | 0.1 | 12.624 | 11.624 | 0.4248 | 25.1 | 26.6 |
| ff_hot | 0 | 40 | 12 (75.6) | 1.6252 | yes, 7 | 0.24 | 0.1 | 13.257 | 12.257 | 0.4235 | 27.2 | 28.9 |

## Runs

| part | run | corner | window (us) | CPU (s) | result |
|---|---|---|---|---|---|
| phases | code8_p20_u8_r500 | ss_cold | 50.0 | 18 | judged |
| phases | code8_p20_u12_r500 | ss_cold | 50.0 | 12 | judged |
| phases | code8_p30_u8_r500 | ss_cold | 50.0 | 9 | judged |
| phases | code8_p30_u12_r500 | ss_cold | 50.0 | 5 | judged |
| phases | code8_p30_u12_r1000 | ss_cold | 50.0 | 8 | judged |
| phases | code8_p30_u12_r2000 | ss_cold | 50.0 | 16 | judged |
| phases | code8_p30_u12_r5000 | ss_cold | 50.0 | 16 | judged |
| phases | code8_p40_u8_r500 | ss_cold | 50.0 | 6 | judged |
| phases | code8_p40_u12_r500 | ss_cold | 50.0 | 5 | judged |
| phases | code11_p20_u8_r500 | ss_cold | 50.0 | 12 | judged |
| phases | code11_p20_u12_r500 | ss_cold | 50.0 | 10 | judged |
| phases | code11_p30_u8_r500 | ss_cold | 50.0 | 2 | judged |
| phases | code11_p30_u12_r500 | ss_cold | 50.0 | 4 | judged |
| phases | code11_p30_u12_r1000 | ss_cold | 50.0 | 5 | judged |
| phases | code11_p30_u12_r2000 | ss_cold | 50.0 | 14 | judged |
| phases | code11_p30_u12_r5000 | ss_cold | 50.0 | 16 | judged |
| phases | code11_p40_u8_r500 | ss_cold | 50.0 | 5 | judged |
| phases | code11_p40_u12_r500 | ss_cold | 50.0 | 5 | judged |
| phases | code14_p20_u8_r500 | ss_cold | 50.0 | 12 | judged |
| phases | code14_p20_u12_r500 | ss_cold | 50.0 | 12 | judged |
| phases | code14_p30_u8_r500 | ss_cold | 50.0 | 4 | judged |
| phases | code14_p30_u12_r500 | ss_cold | 50.0 | 4 | judged |
| phases | code14_p30_u12_r1000 | ss_cold | 50.0 | 8 | judged |
| phases | code14_p30_u12_r2000 | ss_cold | 50.0 | 21 | judged |
| phases | code14_p30_u12_r5000 | ss_cold | 50.0 | 20 | judged |
| phases | code14_p40_u8_r500 | ss_cold | 50.0 | 6 | judged |
| phases | code14_p40_u12_r500 | ss_cold | 50.0 | 6 | judged |
| phases | code0_p20_u8_r500 | ff_hot | 100.0 | 5 | judged |
| phases | code0_p20_u12_r500 | ff_hot | 100.0 | 6 | judged |
| phases | code0_p30_u8_r500 | ff_hot | 100.0 | 5 | judged |
| phases | code0_p30_u12_r500 | ff_hot | 100.0 | 6 | judged |
| phases | code0_p30_u12_r1000 | ff_hot | 100.0 | 5 | judged |
| phases | code0_p30_u12_r2000 | ff_hot | 100.0 | 5 | judged |
| phases | code0_p30_u12_r5000 | ff_hot | 100.0 | 5 | judged |
| phases | code0_p40_u8_r500 | ff_hot | 100.0 | 4 | judged |
| phases | code0_p40_u12_r500 | ff_hot | 100.0 | 5 | judged |
| driver | code8_p20_u8 | ss_cold | 50.0 | 50 | judged |
| driver | code8_p20_u12 | ss_cold | 50.0 | 57 | judged |
| driver | code8_p30_u8 | ss_cold | 50.0 | 52 | judged |
| driver | code8_p30_u12 | ss_cold | 50.0 | 56 | judged |
| driver | code8_p40_u8 | ss_cold | 50.0 | 46 | judged |
| driver | code8_p40_u12 | ss_cold | 50.0 | 54 | judged |
| driver | code11_p20_u8 | ss_cold | 50.0 | 53 | judged |
| driver | code11_p20_u12 | ss_cold | 50.0 | 64 | judged |
| driver | code11_p30_u8 | ss_cold | 50.0 | 61 | judged |
| driver | code11_p30_u12 | ss_cold | 50.0 | 64 | judged |
| driver | code11_p40_u8 | ss_cold | 50.0 | 55 | judged |
| driver | code11_p40_u12 | ss_cold | 50.0 | 69 | judged |
| driver | code14_p20_u8 | ss_cold | 50.0 | 64 | judged |
| driver | code14_p20_u12 | ss_cold | 50.0 | 74 | judged |
| driver | code14_p30_u8 | ss_cold | 50.0 | 61 | judged |
| driver | code14_p30_u12 | ss_cold | 50.0 | 66 | judged |
| driver | code14_p40_u8 | ss_cold | 50.0 | 64 | judged |
| driver | code14_p40_u12 | ss_cold | 50.0 | 73 | judged |
| driver | code0_p20_u8 | ff_hot | 100.0 | 26 | judged |
| driver | code0_p20_u12 | ff_hot | 100.0 | 24 | judged |
| driver | code0_p30_u8 | ff_hot | 100.0 | 20 | judged |
| driver | code0_p30_u12 | ff_hot | 100.0 | 27 | judged |
| driver | code0_p40_u8 | ff_hot | 100.0 | 17 | judged |
| driver | code0_p40_u12 | ff_hot | 100.0 | 19 | judged |
