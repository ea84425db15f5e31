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
| reltol 1e-4 with the truncation tolerance kept (trtol 70) | 2 of 17: -2.97 and -9.77 mV | 8 | 709 s, 4.00 ms |
| as run, with steps forced while cmp_clk is high | none of 26 (-0.14 mV decided low, +0.47 mV high) | 8 | 866 s, 4.90 ms |
| as run, with steps forced from the strobe until the latch has decided (kept) | none of 26 (-0.14 mV decided low, +0.52 mV high) | 8 | 763 s, 4.90 ms |

The trip deck, which runs the same divider and comparator at reltol 1e-5, trips within 0.2 mV of 1.300 V at this corner.

## Cause

The decision is made after the tail edge, while the input pair discharges its drains at rates that differ by the input. At the default tolerances the solver crosses that interval in steps that are long against it, and its truncation error swamps a difference of a few millivolts. The error is numerical. The first decisions are shared by every deck, and at each of them the input before the strobe agrees within 0.7 mV from deck to deck while the outcome differs.

Tightening the Newton tolerance alone does not help: reltol 1e-4 with trtol raised to 70, so that the truncation tolerance stays where it was, still decided against -9.77 mV. The error lies in the steps taken over the regeneration.

## First fix, not kept

The first step forcer drove a 100 MHz current into 1 pF while cmp_clk was high, switched on and off by a comparison in a B-source. In the clean-clone CI run of commit 45d4c54 it chose code 8 at ss_cold, but two other runs failed:

- top at ff_hot ended without cal_done: code2 and cal_done never rose, while the other logic outputs moved. A rerun of the same deck finished normally, so the fault does not repeat, and its cause was not found. One suspect is that the forcer's current jumped on and off at cmp_clk's edges, the second of which falls together with the code outputs at the end of the strobe cycle; the kept forcer closes long before that edge.
- startup at ff_hot jumped at 322 us to 3.1 V on vin and 9.6 V on a wide segment's body, although cmp_clk stays low in manual mode and the forcer carried no current. A rerun of that deck repeats the jump at the same point, and the same deck without the forcer, or with the kept one below, does not jump.

## Fix

benches/harness.inc drives the 100 MHz current into 1 pF on a node of its own with a smooth gate that opens as cmp_clk rises and closes as the comparator's latch outputs split by half the rail, 80 to 112 ns after the strobe at ss_cold, well before the logic's outputs move at the end of the 312 ns strobe cycle. The solver then takes steps of 0.5 to 2 ns over each decision, and nowhere else. Scratch reruns of the CI run's decks of commit 45d4c54 with it:

| run | result | CPU time |
|---|---|---|
| top at ss_cold | every one of 26 decisions follows its input; code 8, the model's code, after code 7 fails and code 11 takes 12 recovery windows | 763 s to 4.90 ms (156 s/ms, against 175 s/ms without forcing) |
| top at tt | code 0, 25 decisions, none wrong | 355 s |
| top at ff_hot | code 0, 25 decisions, none wrong, cal_done at 2.40 ms | 349 s |
| startup at ff_hot | no jump: vin at most 0.399 V, wide segment's body at most 0.29 V | 252 s |
