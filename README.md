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

The figures below come from one `.ci/run` on a clean clone of commit 7f99f03 with an empty HOME (run `signoff run signoff/aegboost.toml` inside it), except where a row names another run. The pump is simulated from its extraction (Magic, capacitance only, fingers merged); the driver, divider, comparator and the logic's buffers are schematics, and the logic is co-simulated in ngspice through d_cosim and Icarus. Model figures come from the real-number model fitted to that run's own transistor runs at each corner. Rows not met are listed in `signoff/pending`, and `doc/datasheet.md` has every row at every corner.

| row | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| code chosen by the search, output started at 1.30 V | 1 | none passes (no_pass) | 0 | |
| code the model chooses from 1.30 V (code_agreement) | 2 (-1) | no fit | 0 (0) | within 1 |
| vout_mean at the chosen code | 1.307 V | no figure | 1.560 V | at least 1.20 V |
| efficiency at the chosen code | 63.5 % | no figure | 36.1 % | at least 30 %, stretch 45 % at tt |
| ripple at the chosen code | 11.9 mV | no figure | 24.1 mV | at most 80 mV |
| reset to cal_done | 2.40 ms | | 2.40 ms | |
| input current through the driver, and beyond (N+1) I_L | 5.32 uA, 1.33 uA | no figure | 10.22 uA, 6.22 uA | |
| peak forward body bias at the chosen code | 0.528 V | 0.620 V, output collapsed (not judged) | 0.550 V | under 0.6 V |
| p-well above its deep n-well, chosen code | 0.184 V | 0.620 V, output collapsed (not judged) | 0.375 V | under 0.6 V |
| start-up from zero at code 15 | 0.55 ms (0.804 V at the end) | no start | 0.047 ms | at most 0.5 ms |
| peak forward body bias, start-up | 0.420 V | 0.444 V | 0.555 V | under 0.6 V |
| output at code 8, manual mode (top_fixed) | 1.482 V | | | at least 1.20 V |
| settled output, code 14 minus code 13 (code_step) | -32.9 mV | -108.5 mV | -5.2 mV | rising |
| driver duty, shorter phase, codes 0 / 8 / 14 / 15 | 49.6 / 49.1 / 45.8 / 40.7 % | 46.9 / 43.8 / 23.7 / 0 % | 49.2 to 50.0 % at every code | 45 to 55 % |
| driver supply beyond the transfer current, code 0 | | | 4.08 uA | at most 1.5 uA |
| trip error, 30 mismatch samples | -21.7 / +21.9 mV (3 sigma) | | | within 45 mV |
| sense-path current over a calibration | 0.58 nA | | | at most 0.2 uA |
| model: worst calibration time, input at reset or up to 2.5 ms late | 2.92 ms | no fit | 2.42 ms | at most 3 ms |
| model: chosen code minus lowest passing code | 0 | no fit | 0 | within 1 |
| model minus transistors, settled, codes 0 / 15 / chosen | +2.1 / +43.8 / -16.7 mV | no fit | -45.5 / -39.4 / -45.5 mV | within 50 mV |
| model minus transistors, time from zero to the trip at code 14 | +16.8 % | no fit | +6.1 % | -10 to +30 % (project row) |
| logic bench failures, unknown outputs after reset | 0 of 6777 checks, 0 | | | 0, 0 |
| logic flow: violations, setup and hold slack (slow and fast, 5 % derate) | 0, 155.3 ns, 0.132 ns | | | 0, at least 0, at least 0 |
| pump alone, code 8 (`signoff/pump.toml`, extracted) | 1.515 V | 1.223 V | 1.812 V | at least 1.20 V |

The chosen code at tt is marginal between 1 and 2 (D7 in `doc/design_review.rst`): this run and those of 72550dd and a8093ac chose code 1, the run of 9d2f68c code 2, and the model chooses 2. Both codes meet every row. At ss_cold no code passes the trip, so `top` prints no output figures and every row it feeds is open there; the pump and driver do not settle at the model's fit loads either, so the model bench fails there too. The analysis and three recorded attempts are in `doc/notes/driver-pmos-off-current.md`, `driver-three-stage-body-limited.md`, `driver-two-stage-overlap.md` and `driver-wide-pull-up.md`. For the same reason the planted circuit fault `driver_header_narrow` cannot be counted as caught: signoff needs its row, model_highest, met at every corner without the fault; at tt the fault moves it from +43.8 to +334 mV. Start-up from zero misses at tt, and the settled output falls from code 13 to code 14 at every corner, both because the driver's switching current at the top codes drops vin across the 2 kOhm source (`doc/notes/startup-from-zero.md`, `code-step-driver-current.md`). At the 0.30 V stretch point no code passes (no_pass), in the transistor run and in the model. The crossings of the specification's ranges are in `doc/crossings.md`, run on commit 1afd8b5 with the extracted pump.

## Using it

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under `PDK_ROOT`, Python 3 with its venv module):

- `make top` runs the main job: the whole circuit at typical with a 0.35 V input, the logic searching for the code, in about 14 CPU minutes. It prints the bench's figures and the table of rows that signoff judged, and fails only when the run crashed or wrote no figures, so a missed row shows as missed in the table.
- `make check` passes the tests: it builds the logic, the sizing tables, the pump's GDS (`make layout`) and its extraction for the whole-circuit benches (`make extracted`), runs pytest, runs `signoff run` on `signoff/pump.toml` and on `signoff/aegboost.toml` (which includes the model bench, the logic bench and the logic's flow), and prints `signoff/pending`. CI runs `.ci/run`, which installs what is missing and calls `make check`.
- `make crossings` runs the short benches at the six crossings of the specification's ranges and writes `doc/crossings.md` (about 16 CPU minutes, outside CI).
- `make flow` takes the logic through the stock OpenROAD flow on sky130hd and prints its violations and slack (about 3 CPU minutes; CI runs it as the bench `flow`).
- `make curves` runs the model bench and pump and driver at every code at each corner and writes `doc/curves/` (about 15 CPU minutes, outside CI). `make plots` draws the datasheet's plots from them, with `TOP=` naming a top run's `top.txt` for the calibration record.
- `make layout-plot` redraws `doc/pump_layout.png` from the GDS.

The project needs the `signoff` command, which judges every row of the specification from the project's benches. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

## Blocks

| block | file | ports | supply |
|---|---|---|---|
| pump | circuits/pump.sp | vin vout phi1 phi2 vss | input |
| clock driver | circuits/clock_driver.sp | clk clk_n phi1 phi2 vin vss | input (own pin vin_driver on the top) |
| divider | circuits/divider.sp | vout vtap vref vref_r sense_en_n vss | none |
| comparator | circuits/comparator.sp | inp inn clk out vdd vss | 1.8 V |
| top | circuits/aegboost.sp | vin vin_driver vout vref vdd vss clk_pump clk_pump_n sense_en_n cmp_clk cmp_out | |
| logic | rtl/aegboost_ctrl.sv | clk_ref rst_n recal manual code_manual[3:0] cmp_out, clk_pump clk_pump_n sense_en_n cmp_clk code[3:0] cal_done no_pass | 1.8 V |

The driver takes a complementary pair of 1.8 V pump clocks, one for each phase, so that the two phases match. Each phase has a gate-driven stage on the 1.8 V clock, whose PMOS has its n-well on the clock so that it leaks nothing when off, and one DTMOS stage. That stage's NMOS takes its body from its gate through a 600 kOhm poly resistor with a 14.4 pF gate-to-body MIM, which limits the junction current at ff_hot, and its pull-up (L = 0.5 um) waits through a header gated by the other phase, so the phases never overlap. The benches tie vin_driver to vin through a 0 V meter, so every whole-circuit bench prints the same input-current breakdown.

The pump is drawn (`layout/pump.py`, 543 x 852 um, `doc/pump_layout.png`) and every bench simulates its extraction. Each stage has its own deep n-well on its output. Magic writes each finger as its own device, so `layout/merge_fingers.py` joins the parallel fingers into the schematic's multi-finger devices before the whole-circuit benches use the netlist, with the wiring capacitance unchanged. This halves their CPU time and moved no figure of top_fixed at tt by more than 0.01 mV or 0.01 %.

## Logic

The pump clock is the 3.2 MHz reference divided by 2(16 - code). After reset the logic checks code 14 after a long settling wait. When code 14 passes, a binary search over codes 0 to 14 follows, starting at code 7, with four decisions at most, and the chosen code is held with cal_done asserted until recal or reset. A manual mode holds code_manual and opens no window.

A pump starting slowly from zero can miss the first strobe at code 14 (near 478 us), so a failed long check is followed by up to three rechecks of code 14 after short waits. When all of them fail, a short decision at code 15 runs. Code 15 is kept only when it passes twice in a row, and a fail asserts no_pass and returns to the long check of code 14. A late harvester input is found this way.

| decision | code | wait, reference cycles |
|---|---|---|
| check | 14 | 1500 |
| recheck, up to three | 14 | 256 |
| code 15 | 15 | 256 |
| search | 7, then by the search | 1500 |

Every wait is followed by a sense window. sense_en_n falls at cycle 0, cmp_clk rises at cycle 30, cmp_out is sampled at cycle 31, and both return at cycle 32. The window opens only when the pump divider is at the count that puts cycle 30 in the last reference cycle of a pump half period, so the comparator always sees vout at the bottom of its ripple. This lengthens a wait by at most 15 - code cycles.

Calibration time from reset, with the output first passing code 14 at a given moment:

| code 14 first passes | decided at | cal_done |
|---|---|---|
| before the check's strobe (478 us) | check | 2.40 ms |
| 478 to 568 us | first recheck | 2.49 ms |
| 568 to 658 us | second recheck | 2.58 ms |
| 658 to 748 us | third recheck | 2.67 ms |
| 748 us to 1.32 ms | check after code 15 | 3.24 ms |

A pass at recheck j ends after 1532 + 288 j + 4 x 1532 reference cycles, plus the strobe alignment and two cycles of reset synchronizer. For an input applied at reset that first passes code 14 between 478 and 700 us, the worst case is therefore a pass at the third recheck, 8524 cycles (2.664 ms) before alignment. We found 2.674 ms at worst by running the logic in Icarus with the first pass swept over 478 to 700 us in 0.5 us steps, for every lowest passing code from 0 to 14. This is inside the 3 ms calibration limit. A single recheck would not be, because a first pass between 568 and 700 us would then go through code 15 and end at 3.05 ms. When only code 15 passes, calibration ends at 1.68 ms.

The logic is verified in Icarus by the `logic` bench: `rtl/aegboost_ctrl_tb.sv` runs the search on the real-number model over five sets of model parameters (chosen to reach every outcome, from a low code to no pass) and four input levels, with late inputs, slow starts, recal, manual mode and the code-15 rule, and checks every decision against the model's output at the strobe. `rtl/aegboost_ctrl_reset_tb.sv` checks every output bit for X or Z in and after reset. The directed cases of `tests/test_logic_cases.py` stay in pytest. The `flow` bench takes the logic through the kit's stock OpenROAD flow on sky130hd and times it at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate.

## Model

`rtl/pump_model.sv` is a real-number model of pump, driver, divider and comparator, and `aegboost/fit.py` fits it at each corner to transistor runs of pump and driver (codes 2 and 14, 0.5 and 0.9 uA), a run from zero at code 14, and the trip deck. The `model` bench then calibrates the model with the logic in Icarus, with the input at reset, arriving 0.1 to 2.5 ms later, and at 0.30 V, and compares it with transistors at codes 0 and 15 and the chosen code, at 1 uA. `top` fits its own model beside the whole-circuit run and prints `code_agreement`. The equations and fitted values are in `doc/datasheet.md`.

## Benches

| bench | kind | what it runs | CPU time, one corner |
|---|---|---|---|
| top_fixed | deck | whole circuit, manual code 8, 500 us | about 2.2 min |
| top | command (`aegboost/top.py`) | whole circuit from 1.30 V, logic searching, settle and measure over whole pump periods, 3.3 ms; the model fitted beside it | about 13 min at tt and ff_hot, 24 min at ss_cold and at the 0.30 V stretch point |
| startup | deck | whole circuit from all nodes at zero, manual code 15, 550 us | about 7 to 9 min |
| trip | deck | divider and comparator, successive-approximation staircase of nine sense windows | about 13 s a sample |
| sense_current | deck | divider and comparator through one calibration's five windows | about 7 s |
| pump_driver | deck | pump and driver at one code, phase duty, levels, overlap and supply current, 40 us and 40 pump periods | 0.3 to 1.2 min a code |
| code_step | deck | settled output at codes 13 and 14, 150 us each | about 0.8 min |
| model | command (`aegboost/model.py`) | four fit runs, the trip deck, a run from zero at code 14, eight Icarus calibrations, three comparison runs, each pump and driver run 600 us | about 2.5 min at tt and ff_hot, 11 s at ss_cold, where the fit stops |
| logic | command (`aegboost/logic.py`), no corners | self-checking bench and reset test in Icarus | about 13 s |
| flow | command (`flow/run.py`), no corners | stock OpenROAD flow of the logic, then OpenSTA at the slow and fast corners | about 3 min |
| pump_alone (`signoff/pump.toml`) | deck | extracted pump with bench phases at code 8, 300 us | about 30 s |

These are wall times of single runs inside a whole `.ci/run` on 8 cores (commit 7f99f03 for top, model, logic and flow; 72550dd for the others), recorded as a benchmark, not tested; each run is one ngspice thread, and top runs its model fit as a second process. That `.ci/run` took 30 minutes and 137 CPU minutes in all, within the 150 CPU minutes that keep it under two hours on a 2-core machine. Sizing tables (`make tables`) take about 2 CPU minutes; `doc/gm_id_dtmos.png` is written by that script.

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
| signoff/ | sign-off configurations (whole circuit, drawn pump), the copied limits, the pending list |
| tests/ | pytest, directed logic cases and small report texts in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots and curves, design review, design notes, crossing table, the sizing and layout plots |
