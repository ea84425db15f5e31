# Kit well-diode models slowed the transient tenfold

With sky130_fd_pr__model__parasitic__diode_pw2dn on every p-well, 40 us of the pump took 68 s of CPU instead of 4 to 6 s without it, which would have put the whole-circuit runs far over the CI time.

Cause: the p-well to deep n-well diode model forces very small time steps on the flying nodes. The n-well diode model (ps2dn) costs little.

Fix: each p-well is held at its reverse-biased junction capacitance (80 fF in the pump), since the p-well never rises above the deep n-well on vout in normal operation. The whole-circuit benches print pwell_above_vout, the highest p-well above vout, so a run that breaks this assumption shows it.
