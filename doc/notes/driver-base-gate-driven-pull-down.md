# A gate-driven pull-down beside the base segment collapses ss_cold

Attempt: a 5 um nfet_01v8_lvt from each phase to ground, gated by the 1.8 V pump clock of the other phase (clk_pump_n for phase 1), added beside the base segment's 800 um DTMOS pull-down. Its gate charge comes from the 1.8 V rail, so it would strengthen the falling phase at tt and 0 C without drawing from vin at the high codes.

Runs: the pump_driver bench (`signoff sim`, scratch worktree on commit eed5724) at tt, ss_cold and ff_hot codes 0, 8, 14 and 15, and at tt_cold codes 0 and 7.

| point | as built (CI of 02bffe6) | attempt |
|---|---|---|
| tt_cold code 0 | 1.189 V, falling (1.5 ms scratch run) | 1.451 V |
| tt code 0 | 49.1 % duty, overlap 24.4 % | 1.507 V, 68.7 %, overlap 3.2 % |
| tt code 15 | duty 44.8 % | 1.076 V, falling 5.2 mV a window, duty 46.1 % |
| ss_cold code 8 | 1.352 V | 1.176 V, falling 4.2 mV a window |
| ss_cold code 14 | 1.162 V, falling | 0.245 V, falling 44 mV a window |
| ff_hot code 0 | 32.0 %, 2.94 uA beyond the transfer | 32.0 %, 2.98 uA |
| ff_hot overlap, codes 8 / 14 / 15 | 44.9 / 49.5 / 54.1 % | 29.7 / 38.6 / 39.7 % |

The added devices did what they were for at the low codes and at ff_hot, but at ss_cold the output fell at code 8 and collapsed at code 14, and at tt code 15 it fell to 1.076 V. The waveforms of this attempt were not probed. The gate-driven wide pull-downs lost ss_cold codes 8 and 11 in the same way, where the falling phase was down within nanoseconds and the rising one dipped below ground while it waited on its subthreshold pull-up (doc/notes/driver-wide-gate-driven-pull-down.md).

Not kept.
