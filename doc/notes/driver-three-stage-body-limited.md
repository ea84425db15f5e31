# A three-stage driver with body-limited NMOS was dead at ss_cold

First attempt at a driver for every corner: the gate-driven stage (4 / 20 um), a DTMOS stage of 200 / 30 um and a final DTMOS stage of 800 / 100 um, every DTMOS NMOS with its body on the gate through a 300 MOhm um poly resistor and a gate-to-body MIM of six times the body capacitance.

Runs: scratch pump_driver decks at ss_cold codes 8 and 14, tt codes 3 and 14, ff_hot code 0.

At ss_cold neither phase ever rose (duty 0 at code 14, output 1.07 V and falling from 1.30 V). The gate-driven stage's output took 600 ns to rise to 0.32 V, and the middle stage's NMOS, about 20 nA/um at ss_cold, could not pull its 3 pF load down within a half period.

Cause: at ss_cold a DTMOS NMOS drives only about 7 uA per pF of gate it presents, so every added DTMOS stage costs a fan-out-of-one delay of about 50 ns and most of the duty cycle.

Fix: one DTMOS stage per phase, driven by a wide gate-driven stage whose PMOS has its n-well on the 1.8 V clock. That PMOS is forward biased when on and 1.45 V reverse biased when off, so its width costs no leakage.
