# The sampled overlap missed the crossing of the phase edges

pump_driver read driver_overlap as the largest sample of min(phi1, phi2)/vin over the last four pump periods. The peak of that minimum lies where the falling edge of one phase crosses the rising edge of the other, and at ff_hot those edges take a few nanoseconds, so a time point seldom falls on the crossing. The figure then depended on the time step.

## Attempts

- First, the crossings were found with ngspice's `meas ... when v(phi1)=v(phi2) cross=N` and the phase read there with `meas ... find ... at=`. The eight crossings of four identical periods at ff_hot code 8 read between 32.6 and 55.7 %, so these measures do not interpolate consistently, and the deck failed at ss_cold code 15, where the phases never cross and the measure finds nothing.
- The deck now works on the saved vectors instead. It finds every step in which phi1 - phi2 changes sign, interpolates phi1 linearly over that step, and reads the level at the crossing. The eight crossings at ff_hot code 8 then read 44.87 to 44.88 %. The overlap is the higher of that level and the sampled peak, and zero crossings leave the sampled peak.

## Convergence

Scratch copies of the pump_driver deck at ff_hot, on the working tree after commit 7daf17d, extracted pump:

| maximum step | code 8, sampled | code 8, interpolated | code 15, sampled | code 15, interpolated |
|---|---|---|---|---|
| period/200 | 39.87 % | 44.88 % | 48.02 % | 54.14 % |
| period/400 | 39.87 % | 44.89 % | 52.30 % | 53.60 % |
| period/800 | | | 51.25 % | 53.44 % |

The interpolated figure moves by 0.7 point from period/200 to period/800, where the sampled one moved by 4.3 points, and it reads high at the coarser step. pump_driver therefore runs at period/200 instead of period/400, which takes about a third less time.

## What the row now sees

At ff_hot code 15 the overlap is 54.1 % against the row's 50 %, where the clean-clone CI run of commit e22c529 had read 52.3 %; codes 8 and 14 read 44.9 and 49.5 % (39.9 and 47.0 % sampled). The wide segment runs from code 8 up, and its gate-driven pull-downs and n-well-switched pull-ups are fast at ff_hot, so one phase starts rising before the other has fallen far. The efficiency row at ff_hot is met with this overlap. The driver's three recorded attempts on the wide segment are in doc/notes/driver-wide-pull-up-interlock.md and the notes next to it. The interlocked pull-up of the second attempt gave 29.2 % by the sampled figure but lost 25 to 36 mV at ss_cold code 8.
