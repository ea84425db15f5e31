# A digital reference clock put the logic up to 32 ns ahead of the analog solver

The whole-circuit benches took most of CI's CPU time: top's record at tt held 404,029 time points for 3.3 ms (clean-clone CI run of commit 6c725e9), and 15 of every 19 sat at the reference clock's edges. The clock was an analog pulse with 1 ns edges, and ngspice restarts its step at 0.1 ns after every such breakpoint and doubles it back up to the 50 ns maximum, 21,000 times a millisecond. Nothing analog sees that clock, only the logic through its input bridge.

## First attempt

The pulse became an XSPICE digital oscillator (d_osc at a fixed control voltage) feeding the logic directly. A 0.3 ms scratch run of top at tt gave the same output and input current within 0.1 mV and 0.03 % in 79.5 s instead of 121 s, and the full top run at tt needed 158,019 time points. But that run printed "Error: time reversal" from the Icarus shim: at a decision, the step-back was 2.95 ns, larger than the logic's 1 ns time unit. With a 10 ns time unit in the logic, a second run printed it again for a 32 ns step-back at 1.913 ms.

## Cause

d_cosim runs the logic only on an accepted analog step. When the logic changes an output inside such a step, the model cuts the step back to the output time so that the analog side sees the output on time. When the solver's retry of the cut step failed and took a shorter one, it ended before the logic's time, and the shim, which cannot rewind Icarus, reported the step-back. With the analog clock the steps at every reference edge were 0.1 to 1 ns long, so a retry fell back by at most that much (doc/notes/cosim-time-reversal.md); with 50 ns steps it can fall back by tens of nanoseconds.

## Fix

The d_cosim model takes a 100 ns output delay, longer than the 50 ns maximum step. An output found inside an accepted step is then passed on with the rest of the delay, and no step is ever cut back. Every output of the logic moves by the same 100 ns, so the pump clocks, the sense window and the strobe keep their order and spacing; the comparator's decision is sampled 212 ns after the strobe instead of 311 ns. The top run at tt then printed no error and gave code 0, cal_done at 2.402 ms, 1.47442 V, 66.33 % and 16.36 mV of ripple against 1.4744 V, 66.33 % and 16.4 mV in the CI run of 6c725e9, in 8 minutes instead of 19 (`signoff sim signoff/aegboost.toml top --corner tt --at vin=0.35` on commit 9d7a747's working tree).

## What it costs in accuracy

The analog clock's tiny steps at every reference edge also resolved the logic's output edges, 1 ns later. Now an output edge can fall inside a 10 ns step, and the trapezoidal rule then overshoots on the 1.8 V clock nodes for a sample or two. The peak metrics catch it:

| run (commit db15bca's tree) | clk_pump lowest | clock nodes highest | peak forward body bias | before (CI of 6c725e9) |
|---|---|---|---|---|
| top at ff_hot | -48 mV | 2.112 V (clk_wide_up_n, rail 1.98 V) | 0.500 V | 0.448 V |
| startup at ff_hot, to 350 us | -64 mV | 2.135 V | 0.442 V | 0.408 V |
| the same deck, Gear integration | -5.7 mV | 1.984 V | 0.421 V | |
| the same deck, bridge edges 5 ns | -64 mV | 2.139 V | 0.444 V | |

Top at tt (0.5196 V) and at ss_cold (0.5010 V) kept their peaks. The overshoot is the integration's, not the circuit's: Gear integration removes it and leaves t_start (0.0637 ms), the output at 350 us (1.7252 V against 1.7253 V) and the input current (54.66 against 54.69 uA) where they were, but it needs 44 % more time points and 33 % more CPU time, which CI cannot afford. The benches keep the trapezoidal rule, so the body-bias rows at ff_hot now read 30 to 50 mV high, on the safe side of their 0.6 V limit. In the same start-up run at ff_hot the p-well peak rose from 0.371 to 0.420 V in the first 5 us, where the pump clock now starts half a reference period later against the input's 1 us ramp; the Gear run gives the same 0.421 V there, so that one is the circuit's. The clock edges keep their timing: their offset from the reference grid spreads over 7 ns (1.2 ns standard deviation) against 7 ns (2.0 ns) before.

## The solver's tolerance with XSPICE devices

ngspice lowers trtol, the factor on its truncation-error estimate, from 7 to 1 for the whole circuit when the circuit holds any XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in every whole-circuit log), and the logic's oscillator, bridges and co-simulation model are such devices. The analog benches, the model's fit runs among them, ran at 7 all along. The control variable xtrtol sets the value used instead. At tt, in `signoff sim` runs of one working tree:

| run | output | ripple | efficiency | peak forward body bias | CPU time |
|---|---|---|---|---|---|
| top_fixed, trapezoidal, trtol 1 | 1.6083 V | 8.43 mV | 54.62 % | 0.454 V | 85 s |
| top_fixed, Gear, trtol 1 | 1.6086 V | 8.28 mV | 54.70 % | 0.414 V | 128 s |
| top_fixed, trapezoidal, xtrtol 7 | 1.6091 V | 11.00 mV | 54.67 % | 0.415 V | 53 s |
| top_fixed, Gear, xtrtol 7 | 1.6093 V | 8.26 mV | 54.87 % | 0.413 V | 73 s |
| startup, trapezoidal, trtol 1 (CI of e22c529) | t_start 0.4499 ms | | | 0.3975 V | 708 s |
| startup, trapezoidal, xtrtol 7 | t_start 0.4474 ms | | | 0.3977 V | 345 s |

With xtrtol at 7 the trapezoidal rule takes longer steps across the logic's edges and no longer overshoots on the clock nodes: the body-bias peak agrees with Gear integration within 2 mV, where trtol 1 read 40 mV high. Output and efficiency move by under 1 mV and 0.1 point. The ripple, a peak-to-peak figure, reads 2.7 mV higher, on the safe side of its 80 mV limit. The whole-circuit benches (top, top_fixed, startup) now set xtrtol to 7, which halves their CPU time.
