# A small clock driver let the phases sag

The first driver had a final stage of 100/12 um. At code 8 and typical the phases sagged to about 0.30 V high and 0.05 V low, the edges took 0.4 to 0.5 us, and the output settled at 0.95 V.

Cause: each phase carries the transfer current of four flying capacitors through one final stage. The DTMOS NMOS at 0.35 V is about seven times weaker per um than the PMOS, so the falling edge was the slow one.

Fix: final stages of 800/130 um and middle stages of 200/40 um. At tt the output is then 1.44 V at code 8 and 1.39 V at code 14 (scratch runs with a pulse clock through a standard cell). Larger final stages (1200/200 um) did not raise the output at code 15 further.
