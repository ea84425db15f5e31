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

All figures come from the transistor-level schematic (no block is drawn yet), with the logic co-simulated in ngspice through d_cosim and Icarus. Each names the run that made it. Rows not met, and parts not built, are listed in `signoff/pending`.

| figure | value | corner | specification | run |
|---|---|---|---|---|
| output at code 8, manual mode | 1.447 V | tt | at least 1.20 V | `signoff sim signoff/aegboost.toml top_fixed --corner tt` |
| efficiency at code 8 | 60.9 % | tt | | same run |
| code chosen by the search, output started at 1.30 V | 3 | tt | | `signoff sim signoff/aegboost.toml top --corner tt` |
| output at the chosen code | 1.331 V | tt | at least 1.20 V | same run |
| efficiency at the chosen code | 64.0 % | tt | at least 30 %, stretch 45 % | same run |
| ripple at the chosen code | 10.7 mV | tt | at most 80 mV | same run |
| reset to cal_done | 2.40 ms | tt | | same run |
| input current: pump, driver | 1.00 uA, 5.33 uA | tt | | same run |
| peak forward body bias, whole search | 0.388 V | tt | under 0.6 V | same run |
| trip error, 30 mismatch samples | -21.7 / +21.9 mV (3 sigma) | tt | within 45 mV | `signoff sim signoff/aegboost.toml trip --corner tt --samples 30` |
| sense-path current over a calibration | 0.58 nA | tt | at most 0.2 uA | `signoff sim signoff/aegboost.toml sense_current --corner tt` |
| start-up from zero at code 15 | does not reach 1.20 V in 0.55 ms | tt | at most 0.5 ms | `signoff sim signoff/aegboost.toml startup --corner tt` |
| start-up from zero at code 15 | does not reach 1.20 V in 0.55 ms | ss_cold | at most 0.5 ms | same, `--corner ss_cold` |
| start-up from zero at code 15 | 0.062 ms | ff_hot | at most 0.5 ms | same, `--corner ff_hot` |
| peak forward body bias, start-up | 0.369, 0.382, 0.436 V | tt, ss_cold, ff_hot | under 0.6 V | same runs |
| output, efficiency, ripple at the chosen code (code 1) | 1.304 V, 13.9 %, 30.7 mV | ff_hot | 1.20 V, 30 %, 80 mV | `signoff sim signoff/aegboost.toml top --corner ff_hot` |
| input current: pump, driver | 1.00 uA, 23.6 uA | ff_hot | | same run |
| output started at 1.30 V | collapses to 0.007 V, no code passes | ss_cold | at least 1.20 V | `signoff sim signoff/aegboost.toml top --corner ss_cold` |
| output from a 0.30 V input (stretch) | collapses to 0.030 V | tt | at least 1.20 V | `signoff run signoff/aegboost.toml`, point tt vin=0.3 |

The ripple row passes at ss_cold only because the collapsed output has 0.56 mV of ripple. The pump does not yet start from all nodes at zero with the 1 uA load at tt and ss_cold, it collapses at ss_cold, and at ff_hot the forward body current of the driver's DTMOS NMOS holds the efficiency to 13.9 %. `doc/notes/` gives the causes, and `signoff/pending` the best figures. The settled output does not rise with code at the top of the range: at tt it is 1.39 V at code 14 and 1.16 V at code 15, so the logic falls back to code 14 when code 15 fails.

## Using it

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under `PDK_ROOT`, Python 3 with its venv module):

- `make top` runs the main job: the whole circuit at typical with a 0.35 V input, the logic searching for the code, in about 13 CPU minutes. It prints the bench's figures and the table of rows that signoff judged, and fails only when the run crashed or wrote no figures, so a missed row shows as missed in the table.
- `make check` passes the tests: it builds the logic and the sizing tables, runs pytest, runs `signoff run` on `signoff/aegboost.toml` and prints `signoff/pending`. CI runs `.ci/run`, which installs what is missing and calls `make check`.

The project needs the `signoff` command, which judges every row of the specification from the project's benches. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

## Blocks

| block | file | ports | supply |
|---|---|---|---|
| pump | circuits/pump.sp | vin vout phi1 phi2 vss | input |
| clock driver | circuits/clock_driver.sp | clk clk_n phi1 phi2 vin vss | input |
| divider | circuits/divider.sp | vout vtap vref vref_r sense_en_n vss | none |
| comparator | circuits/comparator.sp | inp inn clk out vdd vss | 1.8 V |
| top | circuits/aegboost.sp | vin vout vref vdd vss clk_pump clk_pump_n sense_en_n cmp_clk cmp_out | |
| logic | rtl/aegboost_ctrl.sv | clk_ref rst_n recal manual code_manual[3:0] cmp_out, clk_pump clk_pump_n sense_en_n cmp_clk code[3:0] cal_done no_pass | 1.8 V |

The driver takes a complementary pair of 1.8 V pump clocks, one for each phase chain, so that the two chains match (see `doc/notes/driver-phase-overlap.md`).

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

## Benches

| bench | kind | what it runs | CPU time, one corner |
|---|---|---|---|
| top_fixed | deck | whole circuit, manual code 8, 500 us | about 2 min |
| top | command (`aegboost/top.py`) | whole circuit from 1.30 V, logic searching, settle and measure over whole pump periods, 3.3 ms | about 13 min |
| startup | deck | whole circuit from all nodes at zero, manual code 15, 550 us | about 5 min |
| trip | deck | divider and comparator, successive-approximation staircase of nine sense windows | about 13 s a sample |
| sense_current | deck | divider and comparator through one calibration's five windows | about 7 s |

These are CPU times of single runs on this machine, recorded as a benchmark, not tested. A whole `.ci/run` took 23 minutes on 8 cores (90 CPU minutes). Sizing tables (`make tables`) take about 2 CPU minutes; `doc/gm_id_dtmos.png` is written by that script.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top |
| benches/ | ngspice decks and the co-simulation harness of the logic |
| rtl/ | start-up logic |
| aegboost/ | sizing tables, output and body-bias measurements, the `top` bench driver |
| signoff/ | sign-off configuration, the copied limits, the pending list |
| tests/ | pytest, directed logic cases in tests/cases/ |
| doc/ | design review, design notes, the sizing plot |
