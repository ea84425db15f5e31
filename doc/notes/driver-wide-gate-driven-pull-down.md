# A gate-driven wide pull-down with no header breaks the code-15 lock but loses ss_cold code 8

Attempt: in the wide segment the DTMOS pull-down (5000 um with its MIM and its 500 um gate-driven stage) and the header were removed. Each phase is pulled down by a 10 um nfet_01v8_lvt whose gate is the 1.8 V up clock of the other phase (clk_wide_up_n for phase 1, clk_wide_up for phase 2), which the logic holds low below code 8. The 2500 um pull-up then runs straight from vin. The base segment is unchanged.

Runs: scratch copies of the pump_driver deck (the run folder's header of a `signoff sim` run, extracted pump, 1 uA, from 1.30 V until settled as the bench does, or 1 ms), driver edited in the copy on commit 8c55a63. As-built figures are the `signoff sim` runs and scratch reruns of the same deck, which gave the same figures to the last digit; those at ss_cold code 14, ff_hot code 15 and tt code 15 are from earlier pump_driver runs of the same driver and pump.

| point | as built | attempt |
|---|---|---|
| ss_cold code 15 | 8.8 mV, duty 0 / 84.6 %, 14.5 uA | 0.674 V, falling 24.3 mV a window at 1 ms, duty 44.6 %, overlap 2.5 %, 14.9 uA |
| ss_cold code 14 | 1.162 V, falling 4.1 mV, duty 35.2 % | 1.120 V, falling 5.1 mV, duty 47.6 % |
| ss_cold code 11 | 1.327 V, duty 44.5 % | 1.316 V, falling 0.3 mV, duty 49.0 % |
| ss_cold code 8 | 1.352 V (1 ms) | 1.327 V (stopped at 200 us), 1.331 V at 1 ms |
| ff_hot code 0 | 1.750 V, 32.0 %, driver_excess 2.94 uA | 1.756 V, 34.5 %, 1.99 uA |
| ff_hot code 15 | 1.725 V, overlap 52.3 % | 1.863 V, overlap 63.5 % |
| tt code 0 | 1.474 V, 65.2 % | 1.481 V, 69.8 % |
| tt code 15 | 1.481 V, duty 44.7 %, overlap 28.2 % | 1.469 V, duty 48.7 %, overlap 9.9 % |

The highest forward bias of any DTMOS junction, driver or pump, was 0.458 V (pump, ss_cold code 8), and it was not measured at ff_hot code 0. The phases dipped to 0.21 V below ground at ss_cold.

The phases swing at ss_cold code 15, the held wide segment no longer loads the phases at code 0, and the driver draws less at every point but ss_cold code 15, where it now swings. Two points are lost:

- At ff_hot code 15 the pull-up from vin rises faster than the other phase's pull-up turns off, because its gate falls through the 1.8 V-driven NMOS of its gate stage while the other's rises through a PMOS from vin. With no header nothing makes the rising phase wait.
- At ss_cold codes 8 and 11 the settled output is 25 and 11 mV lower although the driver draws 1.2 and 1.7 uA less. The falling phase is down within 5 ns, and the rising one, floating for those nanoseconds between its released pull-down and a pull-up that is only turning on, follows it 0.2 V below ground. Both phases then sit low for some 30 ns at each edge. The as-built driver takes some 250 ns over each edge at code 11, and its falling phase first rises 40 mV above vin as its pull-down's gate and p-well come up. Slow edges alone do not explain its lead. Ideal phases from their own 0.35 V source through 500 Ohm gave 1.507 V at ss_cold code 8 with 10 ns edges and 1.491 V with 150 ns edges (1 ms runs).

Not kept, because the check code's choice rests on the outputs at codes 8 to 11. The two later attempts keep the gate-driven pull-down and work on its edges (the notes on the interlocked wide pull-up and on the narrow gate-driven pull-down).
