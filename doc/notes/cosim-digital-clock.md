# A digital reference clock put the logic up to 32 ns ahead of the analog solver

The whole-circuit benches took most of CI's CPU time: top's record at tt held 404,029 time points for 3.3 ms (clean-clone CI run of commit 6c725e9), and 15 of every 19 sat at the reference clock's edges. The clock was an analog pulse with 1 ns edges, and ngspice restarts its step at 0.1 ns after every such breakpoint and doubles it back up to the 50 ns maximum, 21,000 times a millisecond. Nothing analog sees that clock, only the logic through its input bridge.

## First attempt

The pulse became an XSPICE digital oscillator (d_osc at a fixed control voltage) feeding the logic directly. A 0.3 ms scratch run of top at tt gave the same output and input current within 0.1 mV and 0.03 % in 79.5 s instead of 121 s, and the full top run at tt needed 158,019 time points. But that run printed "Error: time reversal" from the Icarus shim: at a decision, the step-back was 2.95 ns, larger than the logic's 1 ns time unit. With a 10 ns time unit in the logic, a second run printed it again for a 32 ns step-back at 1.913 ms.

## Cause

d_cosim runs the logic only on an accepted analog step. When the logic changes an output inside such a step, the model cuts the step back to the output time so that the analog side sees the output on time. When the solver's retry of the cut step failed and took a shorter one, it ended before the logic's time, and the shim, which cannot rewind Icarus, reported the step-back. With the analog clock the steps at every reference edge were 0.1 to 1 ns long, so a retry fell back by at most that much (doc/notes/cosim-time-reversal.md); with 50 ns steps it can fall back by tens of nanoseconds.

## Fix

The d_cosim model takes a 100 ns output delay, longer than the 50 ns maximum step. An output found inside an accepted step is then passed on with the rest of the delay, and no step is ever cut back. Every output of the logic moves by the same 100 ns, so the pump clocks, the sense window and the strobe keep their order and spacing; the comparator's decision is sampled 212 ns after the strobe instead of 311 ns. The top run at tt then printed no error and gave code 0, cal_done at 2.402 ms, 1.47442 V, 66.33 % and 16.36 mV of ripple against 1.4744 V, 66.33 % and 16.4 mV in the CI run of 6c725e9, in 8 minutes instead of 19 (`signoff sim signoff/aegboost.toml top --corner tt --at vin=0.35` on commit 9d7a747's working tree).

The start-up bench moved where it reads peaks. At ff_hot (`signoff sim signoff/aegboost.toml startup --corner ff_hot`, commit db15bca) t_start was 0.0636 ms as before, but the peak forward body bias rose from 0.408 to 0.442 V and the p-well peak from 0.371 to 0.420 V. The first comes from three samples in 350 us where the solver stepped 10 ns across a falling edge of clk_pump and the node undershot to -64 mV (the pull-up's clocked n-well then sees vin plus that undershoot); the second from the first 5 us, where the pump clock now starts half a reference period later against the input's 1 us ramp. The clock edges themselves keep their timing: their offset from the reference grid spreads over 7 ns (1.2 ns standard deviation) against 7 ns (2.0 ns) before. Both peaks stay well under 0.6 V.
