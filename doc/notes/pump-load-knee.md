# The pump does not hold 2 uA at code 2, so the model's fit loads were moved

The model's fit was planned on pump and driver runs at 0.5 and 2 uA. In the first model bench at tt (extracted pump, 600 us runs from 1.30 V) the code-2 run at 2 uA never settled: its output fell through 1.13, 0.75 and 0.41 V and reached 0.08 V at 600 us. At 1.5 uA it was still falling at 0.55 V after 1 ms, and at 1.25 uA it drifted from 1.31 V towards 1.0 V over 3 ms. At 1 uA the same code held 1.340 V for 3 ms, and at 0.5 uA 1.548 V.

Cause: the load line of the pump at the low codes has a knee just below its 1 uA operating point. From 0.5 to 1 uA the output falls 0.21 V (about 420 kOhm, close to N/(2fC) plus the switches), and from 1 to 1.25 uA it falls more than 0.3 V with a time constant of milliseconds. The cause of the knee was not measured further. A linear fit through a point past the knee has no meaning, and a run there never settles.

Fix: the fit loads are 0.5 and 0.9 uA. Both lie on the linear part at every code that settles, and neither is the 1 uA of the compared points. The same slow approach near the knee means that a run of a few output time constants is not settled at the low codes (code 0 at 1 uA read 1.278 V at 550 us and 1.268 V at 3 ms), so each fit and comparison run lasts 600 us and takes its settled level from a geometric extrapolation of the means of its last three 100 us windows. The extrapolation is printed, and a record that does not approach a level fails the bench.

At ss_cold the pump does not settle at either load (code 2 at 0.5 uA was still 51 mV from its extrapolated level), so the model bench fails there with that message.
