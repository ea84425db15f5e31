# A two-stage driver overlapped its phases

With one DTMOS stage after the gate-driven stage, the phases overlapped: the highest level both phases held at once was 74 to 98 % of vin at every corner.

Runs: scratch pump_driver decks, ss_cold code 8 and 14, tt 3 and 14, ff_hot code 0, final stage 1000 / 300 um (PMOS at L = 0.5 um).

Cause: a phase rises through the gate-driven stage's 1.8 V NMOS, which is fast, and falls through its PMOS, which has only vin, so every rising phase overtakes the falling one.

Fix: each phase's pull-up goes through a header PMOS gated, with its body, by the other phase, so no phase rises before the other has fallen. The overlap is now 8 to 20 % of vin. The header also puts a second off device in series with the pull-up when the phase is low, which cuts its leakage at ff_hot.
