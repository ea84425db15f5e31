# The whole circuit's comparator decided against inputs of up to 9 mV at the tap

In the whole-circuit top run at ss_cold the comparator decided against the sign of its input in several sense windows, so the search failed passing codes and ended recoveries under the trip (review row N11). With the driver's base pull-down at 1200 um (doc/notes/typical-cold-base-segment.md) the top run at ss_cold chose code 11 where the model chose 8, and the function row gave 3.

## Runs

Copies of that run's own top deck (`signoff sim signoff/aegboost.toml top --corner ss_cold --at vin=0.35` on commit eed5724 with the 1200 um pull-down), with the tap, the reference arm, cmp_clk and cmp_out saved as well. The input is the tap minus the reference arm at the last time point before cmp_clk rises, and the decision is cmp_out 250 ns after it rises, before the logic samples it.

| deck | decisions against the sign of the input, and their inputs | chosen code | CPU time, and end of the run |
|---|---|---|---|
| as run (reltol 1e-3, trtol 7) | 3 of 11: -5.8, +6.2 and +9.1 mV | 11 | 517 s, 2.95 ms |
| reltol 3e-4 | 2 of 21: -6.4 and -2.2 mV | 8 | 963 s, 4.30 ms |
| trtol at ngspice's default for XSPICE circuits | 3 of 19: -3.6, +2.1 and +0.8 mV | 9 | 1068 s, 3.69 ms |
| reltol 1e-4 | 4 of 29, none beyond 2 mV: -1.1, +0.1, +0.9 and +1.7 mV | 8 | 1646 s, 5.05 ms |
| as run, with steps forced while cmp_clk is high | none of 26 (-0.14 mV decided low, +0.47 mV high) | 8 | 866 s, 4.90 ms |

The trip deck, which runs the same divider and comparator at reltol 1e-5, trips within 0.2 mV of 1.300 V at this corner.

## Cause

The decision is made in the few nanoseconds after the tail edge, while the input pair discharges its drains at rates that differ by the input. At the default tolerances the solver crosses that interval in steps that are long against it, and its truncation error swamps a difference of a few millivolts. The error is numerical. The first decisions are shared by every deck, and at each of them the input before the strobe agrees within 0.7 mV from deck to deck while the outcome differs.

## Fix

benches/harness.inc drives a 100 MHz current into 1 pF on a node of its own while cmp_clk is high. The solver then takes steps of a few nanoseconds over each decision, and nowhere else. The decisions then follow the sign of the input to within 0.5 mV, closer than at reltol 1e-4, for about the same CPU time per simulated millisecond as before (177 against 175 s/ms). The chosen code at ss_cold is 8, the model's code, after code 7 fails and code 11 takes 13 recovery windows to lift the output back over the trip, so the run goes on to about 4.9 ms.
