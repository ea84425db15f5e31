# aegboost

aegboost is a harvester boost IP for SKY130. It lifts a 0.35 V photovoltaic or thermoelectric input, behind a 2 kOhm source, to at least 1.2 V at 1 uA for an energy-harvesting microcontroller. A four-stage bulk-driven cross-coupled charge pump of dynamic-threshold (DTMOS) switches does the lifting. Its non-overlapping clock driver runs from the input itself. Start-up logic on the 1.8 V rail searches a 4-bit divide code and keeps the lowest pump frequency whose output still exceeds a 1.30 V trip, sensed by a switched res_xhigh_po divider and a StrongARM comparator.

```
 source 0.35 V --2k--+-- vin -----------------------+
                     |                              |
 clk_pump,      +----+-------+  phi1, phi2   +------+--------+  vout
 clk_pump_n --->| clock      |-------------->| pump          |-----+----> 1 uA load
 (1.8 V)        | driver     |               | 4 DTMOS stages|     |
                +------------+               | MIM caps      |  +--+------+
                                             +---------------+  | divider |<-- sense_en_n
 clk_ref 3.2 MHz -->+----------+                                +--+---+--+
                    | control  |<------- cmp_out --+--------+      |   | vtap, vref_r
                    | logic    |-------- cmp_clk ->| Strong |<-----+   |
                    | 1.8 V    |                   | ARM    |<---------+<-- vref 0.6 V
                    +----------+                   +--------+
```

## Results

The figures below come from one `.ci/run` on a clean clone of commit 540c7c0 with an empty HOME (run `signoff run signoff/aegboost.toml` inside it, `signoff run signoff/pump.toml` for the pump-alone row, and `signoff run signoff/aegboost_cold.toml` for typical transistors at 0 C). The pump is simulated from its extraction (Magic, capacitance only, fingers merged). The driver, divider, comparator and the logic's buffers are schematics, and the logic is co-simulated in ngspice through d_cosim and Icarus. Model figures come from the real-number model fitted to that corner's own transistor runs. Rows not met are listed in `signoff/pending`, and `doc/datasheet.md` has every row at every corner.

| row | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| code chosen by the search, output started at 1.30 V | 0 | 8 | 0 | |
| code the model chooses from 1.30 V (code_agreement) | 0 (0) | 8 (0) | 0 (0) | within 1 |
| vout_mean at the chosen code | 1.488 V | 1.363 V | 1.751 V | at least 1.20 V |
| efficiency at the chosen code | 66.7 % | 51.6 % | 34.7 % | at least 30 %, stretch 45 % at tt |
| ripple at the chosen code | 16.2 mV | 3.2 mV | 27.8 mV | at most 80 mV |
| drift of the output's window mean when top reads it | 0.11 mV | 0.30 mV | -0.07 mV | within 1 mV (project row) |
| reset to cal_done | 2.40 ms | 2.68 ms | 2.40 ms | |
| input current through the driver, and beyond (N+1) I_L | 6.76 uA, 1.76 uA | 8.00 uA, 3.00 uA | 13.05 uA, 8.05 uA | |
| peak forward body bias at the chosen code | 0.526 V | 0.498 V | 0.456 V | under 0.6 V |
| p-well above its deep n-well, chosen code | 0.154 V | 0.233 V | 0.177 V | under 0.6 V |
| start-up from zero at code 15 | 0.444 ms | no start (1.3 mV, run ended at 0.35 ms) | 0.065 ms | at most 0.5 ms |
| peak forward body bias, start-up | 0.397 V | 0.453 V | 0.418 V | under 0.6 V |
| output at code 8, manual mode (top_fixed) | 1.610 V | | | at least 1.20 V |
| settled output, code 11 minus code 10 (code_step) | -2.1 mV | -15.9 mV | +5.5 mV | rising |
| pump and driver against ideal 500 Ohm switches, code 8 (phase_sag) | -18.0 mV | -11.7 mV | +32.9 mV | at most 50 mV lost |
| driver duty, shorter phase, codes 0 / 8 / 14 / 15 | 49.2 / 49.4 / 47.6 / 44.8 % | 45.1 / 46.6 / 34.5 / 0 % | 49.9 to 50.1 % at every code | 45 to 55 % |
| driver overlap at the phases' crossing, codes 0 / 8 / 14 / 15 | 19.2 / 23.2 / 27.0 / 28.1 % | 3.1 / 6.9 / 7.6 / 10.8 % | 19.3 / 45.5 / 48.8 / 54.3 % | at most 50 % |
| driver supply beyond the transfer current, code 0 | | | 3.03 uA | at most 1.5 uA |
| model: worst calibration time, input at reset or up to 2.5 ms late | 2.40 ms | 5.44 ms | 2.40 ms | at most 3 ms |
| model: chosen code minus lowest passing code | 0 | 0 | 0 | within 1 |
| model minus transistors, settled, codes 0 / 15 / chosen | -31.8 / -38.9 / -31.8 mV | +7.0 / +6.8 / -25.6 mV | -30.7 / -8.8 / -30.7 mV | within 50 mV |
| model minus transistors, time from zero to the trip at code 11 | +10.4 % | +26.0 % | +9.4 % | -10 to +30 % (project row) |
| logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 |
| logic flow: violations, setup and hold slack (slow and fast, 5 % derate) | 0, 155.3 ns, 0.143 ns | | | 0, at least 0, at least 0 |
| sense path's rail current over the densest calibration (28 windows) | 0.0017 uA | | | at most 0.2 uA |
| pump alone, code 8 (`signoff/pump.toml`, extracted, 300 us) | 1.620 V | 1.484 V, rising | 1.922 V | at least 1.20 V |

With typical transistors at 0 C (`signoff/aegboost_cold.toml`, same run) the search keeps code 0, the lowest code whose output, pump and driver held there from 1.30 V, settles over the trip (1.343 V against the trip deck's 1.3001 V), with 1.344 V, 62.0 %, 13.8 mV of ripple and a 0.537 V peak body bias; every row of that configuration is met.

At ss_cold every row of top is met. A search trial senses the output every 256 reference cycles and ends at its first low decision, and after a failed trial code 11 lifts the output back over the trip before the next one. From 1.30 V the whole circuit at ss_cold chooses code 8, the model's code and the lowest passing one, after codes 5 and 7 fail, the whole-circuit benches force short time steps over each decision, and in a scratch rerun of that deck with the comparator's inputs saved every one of its 26 decisions followed the sign of its input (design note "The whole circuit's comparator decided against inputs of up to 9 mV at the tap"). From a cold start at ss_cold the model chooses code 8 too, but only after 5.44 ms: the output itself reaches the trip 3.64 ms after the input at code 8, the fastest code there, so calibration_time is out of reach with this pump. The model's rise from zero reads the transistors' record up to the trip and meets model_start there (+26.0 %). At ss_cold code 15 the driver's phases lock (`doc/notes/driver-code15-phase-lock.md`), so start-up from zero at code 15 fails there and the driver rows miss at that code; three driver attempts made the phases swing but lost 25 to 36 mV at code 8, and ideal phases through the 2 kOhm source leave the pump at 1.04 V there. No top code of the search has the output rising into it at every corner (`doc/notes/code-step-top-code.md`). pump_driver reads the overlap at the interpolated crossing of the phases, and at ff_hot code 15 the phases cross at 54.3 % of vin (`doc/notes/driver-overlap-sampling.md`). The whole-circuit benches keep ngspice's truncation tolerance at its default beside the logic's XSPICE devices, which halved their time and removed the numerical overshoot that had raised the body-bias peaks at ff_hot (`doc/notes/cosim-digital-clock.md`). The planted circuit fault `driver_header_narrow` moves driver_phase_loss from -7.9 to 149.8 mV at ss_cold (a run on a patched copy of an earlier tree). At the 0.30 V stretch point at tt no code passes the trip (no_pass), so top prints no output figures there. The crossings of the specification's ranges in `doc/crossings.md` were run on commit 1afd8b5, before the pump was resized and the driver segmented, and have not been rerun.

## Using it

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under `PDK_ROOT`, Python 3 with its venv module):

- `make top` runs the main job: the whole circuit at typical with a 0.35 V input, the logic searching for the code, in about 20 CPU minutes. It prints the bench's figures and the table of rows that signoff judged, and fails only when the run crashed or wrote no figures, so a missed row shows as missed in the table.
- `make check` passes the tests: it builds the logic, the sizing tables, the pump's GDS (`make layout`) and its extraction for the whole-circuit benches (`make extracted`), runs pytest, runs `signoff run` on `signoff/pump.toml`, on `signoff/aegboost.toml` (which includes the model bench, the logic bench and the logic's flow) and on `signoff/aegboost_cold.toml`, and prints `signoff/pending`. CI runs `.ci/run`, which installs what is missing and calls `make check`.
- `make crossings` runs the short benches at the six crossings of the specification's ranges and writes `doc/crossings.md` (about 16 CPU minutes, outside CI).
- `make sweep` runs the pump's sizing sweep (PMOS switch width, flying capacitance and phase source resistance from bench phases, then each size with the clock driver, at ss_cold codes 8, 11 and 14 and ff_hot code 0, each run until settled) and writes `doc/sweep.md` (outside CI; `PART=phases` or `PART=driver` runs one part).
- `make flow` takes the logic through the stock OpenROAD flow on sky130hd and prints its violations and slack (about 3 CPU minutes; CI runs it as the bench `flow`).
- `make curves` runs the model bench and pump and driver at every code at each corner and writes `doc/curves/` (about 15 CPU minutes, outside CI). `make plots` draws the datasheet's plots from them, with `TOP=` naming a top run's `top.txt` for the calibration record.
- `make layout-plot` redraws `doc/pump_layout.png` from the GDS.

The project needs the `signoff` command, which judges every row of the specification from the project's benches. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

## Blocks

| block | file | ports | supply |
|---|---|---|---|
| pump | circuits/pump.sp | vin vout phi1 phi2 vss | input |
| clock driver | circuits/clock_driver.sp | clk clk_n wide_up wide_up_n wide_down wide_down_n phi1 phi2 vin vss | input (own pin vin_driver on the top) |
| divider | circuits/divider.sp | vout vtap vref vref_r sense_en_n vss | none |
| comparator | circuits/comparator.sp | inp inn clk out vdd vss | 1.8 V |
| top | circuits/aegboost.sp | vin vin_driver vout vref vdd vss clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n sense_en_n cmp_clk cmp_out | |
| logic | rtl/aegboost_ctrl.sv | clk_ref rst_n recal manual code_manual[3:0] cmp_out, clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n sense_en_n cmp_clk code[3:0] cal_done no_pass | 1.8 V |

The driver takes a complementary pair of 1.8 V pump clocks for its base segment and four gated clocks for its wide segment. Each phase has a base segment at every code and a wide segment that the logic clocks from code 8 up, where the slow corner needs a phase source well under 1 kOhm; below code 8 the wide segment is held off, so its gate charge and leakage cost nothing at the codes that tt and ff_hot choose. A segment has one gate-driven stage for its pull-up and one for its pull-down, each PMOS with its n-well on its own clock, and a DTMOS final stage. The pull-down NMOS takes its body from its gate through a 600 kOhm poly resistor with a gate-to-body MIM, which limits the junction current at ff_hot. The pull-up's n-well is on the clock that carries its gate's logic value, so it is forward biased by vin while it conducts and reverse biased by 1.45 V while it is off or held. The pull-up waits through a header gated by the other phase, so the phases never overlap, and the header's n-well follows its gate through 600 kOhm. The benches tie vin_driver to vin through a 0 V meter, so every whole-circuit bench prints the same input-current breakdown.

The pump is drawn (`layout/pump.py`, 543 x 1278 um, `doc/pump_layout.png`) with 40 um PMOS switches and 100.8 pF flying capacitors, sized from `doc/sweep.md` and the pump-and-driver runs in `doc/notes/pump-resize-slow-corner.md`, and every bench simulates its extraction. Each stage has its own deep n-well on its output. Magic writes each finger as its own device, so `layout/merge_fingers.py` joins the parallel fingers into the schematic's multi-finger devices before the whole-circuit benches use the netlist, with the wiring capacitance unchanged. This halves their CPU time and moved no figure of top_fixed at tt by more than 0.01 mV or 0.01 %.

## Logic

The pump clock is the 3.2 MHz reference divided by 2(16 - code). After reset the logic checks code 11 after a long settling wait. When code 11 passes, a binary search over codes 0 to 11 follows, starting at code 5, with four decisions at most, and the chosen code is held with cal_done asserted until recal or reset. A manual mode holds code_manual and opens no window.

The search assumes that every code from the lowest passing one up to the check code passes at every corner. The check code is 11, the highest code that holds the 1.30 V trip at the slow corner (ss, 0 C, 0.35 V input). There the settled output with the extracted pump is 1.356 V at code 8, 1.345 V at code 10 and 1.329 V at code 11, and at code 14 it falls to 1.159 V (pump_driver and code_step runs of the CI run named under Results), so code 14 would not hold at that corner.

A pump starting slowly from zero can miss the first strobe at code 11 (near 479 us), so a failed long check is followed by rechecks of code 11 after short waits, for as long as code 11 fails. no_pass is asserted at the third failed recheck and stays asserted until cal_done. A late harvester input is found this way. A lowest passing code between 12 and 15 fails every check of code 11, so the calibration then never ends and no_pass stays asserted. There is no step at a code above 11: at ss_cold code 15 collapses the pump, and with such a step the model found no code within 10 ms from a cold start (design note "No calibration within 3 ms from a cold start at ss_cold").

| decision | code | wait, reference cycles |
|---|---|---|
| check | 11 | 1500 |
| recheck, until one passes | 11 | 256 |
| search | 5, then by the search | 1500, with a window every 256 |
| recovery after a failed trial, up to 31 | 11 | 256 |

Every wait ends with a sense window. sense_en_n falls at cycle 0, cmp_clk rises at cycle 30, cmp_out is sampled at cycle 31, and both return at cycle 32. The window opens only when the pump divider is at the count that puts cycle 30 in the last reference cycle of a pump half period, so the comparator always sees vout at the bottom of its ripple. This lengthens a wait by at most 15 - code cycles.

A search trial also senses during its wait. Intermediate windows open 256, 512, 768, 1024 and 1280 cycles after the trial's code is set, aligned to the pump divider in the same way, and the count of the wait runs on through them, so the last window opens when it would without them. A low decision in an intermediate window ends the trial as failed and the search moves on at once. A high one leaves the trial waiting, and a trial passes only on its last window. A failing code at the slow corner pulls the output down by about 1 mV/us, so its trial is ended before the output falls much more than 80 mV under the trip. Without intermediate windows, the whole wait at code 5 took the output of the whole circuit at that corner from 1.36 to 0.88 V, and codes 8 and 10 then failed while it recovered (design note "A low trial code at ss_cold drags the output down, and top reads it still rising"). A failed trial leaves the output under the trip, and a passing code with little margin then rises too slowly for its first intermediate window, 80 us in; at ss_cold codes 8 and 10 failed this way from 1.29 V and the search ended at code 11. After a failed trial the logic therefore returns to code 11 and rechecks it after short waits until it passes, and only then sets the next trial's code, or the chosen code when the search has ended. After 31 failed recovery decisions it starts again with the long check. At ss_cold the whole circuit, started at 1.30 V, recovers in 6 and 13 short waits after codes 5 and 7 fail and chooses code 8, the lowest passing code, at 2.86 ms (top at ss_cold, `signoff sim` on the tree of commit 7daf17d). Each window loads the output with the divider's 10 MOhm for 32 cycles, which is about 17 nA on average over a passing trial.

A trial fails only a code whose output falls under the trip within its wait. A code that cannot hold the trip, but falls towards its settled level over milliseconds rather than collapsing, would pass its trial from the level that code 11 leaves behind. The driver's base segment is therefore sized so that its codes hold the trip with typical transistors at 0 C, where they fall slowly, as well as at 27 C: held alone at tt_cold, code 0 settles at 1.343 V (top with held codes at tt_cold in the CI run named under Results; design note "At tt and 0 C the base segment's codes fall slowly under the trip and pass their trials"). `signoff/aegboost_cold.toml` runs the whole circuit at that corner and judges the code it keeps against the pump and driver held at single codes.

Calibration time from reset, with the output first passing code 11 at a given moment, is given below at worst over the lowest passing code, and for a lowest passing code of 11, where the search's three trials (codes 5, 8 and 10) each fail at their first intermediate window and are each followed by one recovery window:

| code 11 first passes | decided at | cal_done, worst | cal_done, lowest passing code 11 |
|---|---|---|---|
| before the check's strobe (479 us) | check | 2.401 ms | 1.025 ms |
| 479 to 569 us | first recheck | 2.492 ms | 1.116 ms |
| 569 to 660 us | second recheck | 2.582 ms | 1.206 ms |
| 660 to 750 us | third recheck | 2.673 ms | 1.297 ms |
| 750 to 841 us | fourth recheck | 2.764 ms | 1.388 ms |
| 841 to 932 us | fifth recheck | 2.854 ms | 1.478 ms |
| 932 to 1022 us | sixth recheck | 2.945 ms | 1.569 ms |
| 1022 to 1113 us | seventh recheck | 3.035 ms | 1.660 ms |

Each later recheck adds 290 reference cycles (90.6 us). A trial that passes takes its whole wait and window, 1532 cycles, and one that fails at its first intermediate window ends after 288, followed by at least one recovery window of 290. The worst case is therefore a search whose four trials all pass (lowest passing code 0). The table was measured in Icarus with a scratch testbench around rtl/aegboost_ctrl.sv at commit 994dcb6, whose ideal comparator passes every code from the lowest passing one up once the given moment has come: the moment swept from 0 to 1.4 ms in 5 us steps and from 0.40 to 1.10 ms in 0.5 us steps, for every lowest passing code from 0 to 11, with the chosen code equal to the lowest passing one in all 18,492 cases. The worst calibration time stays within the 3 ms limit for a first pass of code 11 up to 1.022 ms after reset. With the input never passing, no_pass rises at 751 us and cal_done never rises.

The driver's wide segment is clocked by clk_wide_up, clk_wide_up_n, clk_wide_down and clk_wide_down_n, which are registered on the same reference edge as clk_pump and clk_pump_n. At code 8 (CODE_WIDE) and above, clk_wide_up and clk_wide_down equal clk_pump and the two _n outputs equal clk_pump_n. Below code 8, and in reset, the up pair is held at 0 and the down pair at 1. The code is taken where the divider loads it at a half-period boundary, so the segment joins or leaves only where a half period starts and no pulse is cut short.

The logic is verified in Icarus by the `logic` bench: `rtl/aegboost_ctrl_tb.sv` runs the search on the real-number model over five sets of model parameters (chosen to reach every outcome, from a low code to no pass) and four input levels, with late inputs, slow starts, recal, manual mode, and recoveries after failed trials that pass or run out and restart the calibration, and checks every decision against the model's output at the strobe, in intermediate windows too. Its directed cases include a search in which code 5 passes through its intermediate windows and codes 2 and 4 fail at their first, a trial ended by a low decision in its third intermediate window, and a reset in an intermediate window. `rtl/aegboost_ctrl_reset_tb.sv` checks every output bit for X or Z in and after reset, and again through a search that is reset in an intermediate window and then runs through once more. The directed cases of `tests/test_logic_cases.py` stay in pytest. The `flow` bench takes the logic through the kit's stock OpenROAD flow on sky130hd and times it at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate.

## Model

`rtl/pump_model.sv` is a real-number model of pump, driver, divider and comparator, and `aegboost/fit.py` fits it at each corner. At pump clock f and load I_L the settled output is

```
V_out = V_in + N (alpha V_in - (I_L + I_x)(R_on + R_eq/2))      R_eq/2 = coth(1/(4 f R_on C)) / (2 f C)
V_in  = V_source - R_source I_in                                 I_in = I_L + min(N I_L + I_d, I_sat)
I_d   = I_0 + k_f f tanh(1/(4 f t_edge))                         s = min(1, (I_sat - N I_L) / I_d)
```

with N = 4, C = 100.8 pF and R_source = 2 kOhm. Where the swing share s is at or below swing_min, the output rests at the collapse level V_c instead.

The stage gain alpha, the stage loss I_x, the edge time constant t_edge and swing_min are shared by the driver's two segments. Each segment has its own switch resistance R_on, input current at zero frequency I_0, input current per hertz k_f, saturation current I_sat and collapse level V_c, which hold below code 8 for the base segment and from code 8 up for the wide one. I_d is the driver's own switching current. Its inner edges take a growing share of the half period at the top codes, so their swing, and with it the charge a cycle, falls by tanh(1/(4 f t_edge)). A segment passes at most I_sat. When the pump's transfers N I_L leave it less than I_d, its phases swing only the share s, and below swing_min the pump's switches no longer turn on and the output collapses. I_sat is infinite, and nothing collapses, at a corner where every fit run lifts.

In time the output approaches its settled value with the pump's own time constant N C_out (R_on + R_eq/2), and from zero with a fitted delay and time constant. A code at which the pump collapses starts it again, so the output falls, and later recovers, with the start-up time constant, as the transistors do after the search's low trials at ss_cold.

| parameter | fitted to |
|---|---|
| alpha, I_x, R_on of each segment | settled output of the fit runs that lift, code 15 left out, by least squares with I_x at zero or above |
| I_sat of each segment | mean of I_in - I_L over the segment's collapsed runs |
| I_0, k_f, t_edge | input current of the runs that lift and do not saturate; t_edge from code 15, zero without it |
| swing_min | midway between the smallest s of a run that lifts and the largest of one that collapsed |
| V_c of each segment | mean output of the segment's collapsed runs |
| start-up delay and time constant | a run from zero at code 11 |
| comparator trip | the trip deck |

The fit takes eight pump-and-driver runs: codes 2, 8 and 14 at 0.5 and 0.9 uA, code 6 at 0.9 uA and code 15 at 0.5 uA. A run whose output settles below its input has collapsed. Code 15 stays out of the output fit, so that the compared output at code 15 is a prediction of the output equation. Each fit run starts at 1.30 V and goes on in 100 us windows until two window means in a row have each moved less than 0.5 mV from the one before, for at most 50 windows. A fit run still drifting after that fails the bench, and the figure `fit_drift_mv` gives the largest last step. The `model` bench then calibrates the model with the logic in Icarus, with the input at reset, arriving 0.1 to 2.5 ms later, and at 0.30 V, and compares it with transistors at codes 0 and 15 and the chosen code, at 1 uA. Each compared run starts from the model's level or from 1.30 V where the model predicts less. `top` fits its own model beside the whole-circuit run and prints `code_agreement`. The fit's history is in `doc/notes/model-segment-fit.md`.

## Benches

| bench | kind | what it runs | CPU time, one corner |
|---|---|---|---|
| top_fixed | deck | whole circuit, manual code 8, 500 us | about 1.8 min |
| top | command (`aegboost/top.py`) | whole circuit from 1.30 V, logic searching, then window by window from 1 ms until cal_done has been high for five output time constants and three windows and the window mean has moved less than 0.5 mV over each of the last two (at 3.3 ms when the calibration has not ended, at 8 ms at the latest); output figures over whole pump periods of the last 150 us, and the drift of the window mean; the model fitted beside it, or read from the model bench's fit at the same corner | whole circuit 8.2 min at tt, 15.2 at ss_cold and 8.2 at ff_hot, beside the eight fit runs (13.4, 27.0 and 11.9 min); 4.6 min at the 0.30 V stretch point, which ends at 1 ms on no_pass; at tt_cold (`signoff/aegboost_cold.toml`, `--held-codes`) 4.9 min, beside the trip deck and one held-code run (0.5 min) |
| startup | deck | whole circuit from all nodes at zero, manual code 15, in 50 us windows until the output's window mean has moved less than 0.5 mV over two windows, 550 us at the latest; a run whose output never gets above 1.20 V prints no t_start | 9.1 min at tt, 5.6 at ss_cold (350 us), 6.1 at ff_hot (350 us) |
| trip | deck | divider and comparator, successive-approximation staircase of nine sense windows | 15 to 27 s a sample |
| sense_current | deck | divider and comparator through the 28 windows of the calibration with the most windows for its length (three rechecks, then four trials that pass) | about 32 s |
| pump_driver | deck | pump and driver at codes 0, 8, 14 and 15 from 1.30 V, in windows of 50 us or ten periods until the output's mean moves less than 0.5 mV over two windows (at most 1.2 ms below code 8, 1 ms above); phase duty, levels, overlap (read at the interpolated crossing of the two phases, design note "The sampled overlap missed the crossing of the phase edges") and supply current over the last four periods, at a maximum step of period/200 | 0.5 to 4.3 min a code, most at codes 14 and 15 |
| code_step | deck | settled output at codes 10 and 11, each until settled or 1 ms | 1.2 to 2.6 min |
| phase_sag | deck | pump and driver against the same pump from ideal 500 Ohm switches on its own copy of the input, code 8, until settled or 1 ms | 0.7 to 1.2 min |
| model | command (`aegboost/model.py`) | eight fit runs until settled, the trip deck, a run from zero at code 11, Icarus calibrations, three comparison runs | 2.8 min at ff_hot and 2.9 at tt for what follows the fit, 9.2 at ss_cold, where the run from zero goes on to 4.3 ms; at ss_cold it first waits about 20 min for top's fit |
| logic | command (`aegboost/logic.py`), no corners | self-checking bench and reset test in Icarus | about 47 s |
| flow | command (`flow/run.py`), no corners | stock OpenROAD flow of the logic, then OpenSTA at the slow and fast corners | about 4.8 min |
| pump_alone (`signoff/pump.toml`) | deck | extracted pump with bench phases at code 8, 300 us | about 30 s |

The whole-circuit benches (top_fixed, top, startup) share `benches/harness.inc` and the logic's co-simulation harness `benches/control_logic.sp`. The 3.2 MHz reference is a digital oscillator that only the logic sees, so the analog solver takes no time points at its edges, and the logic's outputs reach the analog side 100 ns after the reference edge that makes them, longer than the 50 ns maximum step, so the co-simulation never has to cut an analog step back (doc/notes/cosim-digital-clock.md). From each strobe until the comparator's latch has decided, the harness also makes the solver take steps of 0.5 to 2 ns, so that every decision follows the sign of its input; at the default tolerances decisions went against inputs of up to 9 mV at the tap (design note "The whole circuit's comparator decided against inputs of up to 9 mV at the tap").

These are wall times of single runs inside that `.ci/run` on 8 cores, read from the times of the files in each run's folder, recorded as a benchmark, not tested; each run is one ngspice thread, and top runs its model fit as a second process or reads the model bench's fit. With eight runs at once the same deck takes about 1.4 times as long as alone (top at tt: 494 s in that run, 355 s in a scratch run on an idle machine), so these times are upper figures. That `.ci/run` took 47.7 minutes of wall time and 171.3 CPU minutes (10174 s user, 106 s system, GNU time around `.ci/run`, with three single-thread scratch runs beside it for its first five minutes). The clean-clone run of the next commit, eb9395c, whose benches are the same, was held to two cores (`taskset -c 0,1` around `.ci/run`) and took 72.4 minutes of wall time and 136.5 CPU minutes (8112 s user, 77 s system), with the same figures; two runs at once slow each other far less than eight. That is under the two hours and the 150 CPU minutes allowed on a 2-core machine. Since the run of commit 02bffe6 (125.9 CPU minutes on 8 cores) top at ss_cold runs on to 4.9 ms after its recoveries, the configuration of typical transistors at 0 C adds about 6 minutes, and fit runs may go on for 50 windows. The eight fit runs a corner (about 52 minutes over the three corners, 27 of them at ss_cold) take the largest share. Sizing tables (`make tables`) take about 2 CPU minutes; `doc/gm_id_dtmos.png` is written by that script.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top |
| benches/ | ngspice decks and the co-simulation harness of the logic |
| rtl/ | start-up logic, the real-number pump model, and their Icarus benches |
| aegboost/ | sizing tables, output and body-bias measurements, the model fit, the `top`, `model` and `logic` bench drivers, the crossing table, the datasheet's curves, plots and table |
| flow/ | OpenROAD-flow-scripts configuration of the logic and the `flow` bench's script |
| layout/ | gdstk script of the pump core and its plot |
| crossings/ | configuration of the six crossing corners, used by `make crossings` only |
| signoff/ | sign-off configurations (whole circuit, whole circuit at typical and 0 C, drawn pump), the blocks that the whole-circuit configurations share, the copied limits, the pending list |
| tests/ | pytest, directed logic cases and small report texts in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots and curves, design review, design notes, crossing table, the sizing and layout plots |
