# The trip decision depended on the simulator's tolerance

The first trip runs gave a trip error of -71.6 mV at a 10 ns maximum step, and other values at other steps, with the comparator and divider unchanged.

Cause: the StrongARM tail edge kicks both inputs by about 0.1 V while the decision rests on a tenth of a millivolt between them. ngspice's default reltol of 1e-3 cannot resolve that. Setting the option inside .control had no effect.

Fix: `.option reltol=1e-5` in the sense-path benches, checked against a 0.05 ns maximum-step reference (identical decisions, +0.12 mV at tt). The whole-circuit benches run at the default tolerance, so their decisions near the trip carry this numerical error; the trip row is judged on the sense-path bench.
