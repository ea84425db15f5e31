# The ss_cold start-up stopped on the co-simulation shim's time-reversal error

In the clean-clone CI run of commit 9d2f68c the startup bench at ss_cold printed seven lines "Error: time reversal (...) in Icarus Shim VPI!", each 0.05 to 0.43 ns, so signoff took no figure from it and the start-up body-bias rows failed there. The run before, on commit 72550dd, had none; the only circuit change between them was the driver's p-well capacitance.

Cause: each error falls about 2 ns after a reference edge, where the input bridge hands the edge to Icarus. When ngspice then rejects its time step and backs up, Icarus cannot follow, and the shim reports any step-back longer than one tick of the logic's time precision, which was 1 ps. The shim's own source calls a step-back shorter than a time step legitimate. A digital reference clock without analog edges, tried as a CPU saving, made it far worse (2487 errors in one start-up run) and was dropped.

Fix: the logic's time precision is 1 ns, the resolution of the bridges' own delays and edges. A scratch rerun of the failing ss_cold deck with it printed no error and gave the same output (0.58 mV against 0.57 mV at the end), and top_fixed at tt gave every figure identical to the printed digit.

The digital reference clock was taken up again later with a 100 ns output delay on the logic, which keeps every step-back away (doc/notes/cosim-digital-clock.md).
