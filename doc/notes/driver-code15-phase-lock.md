# At ss_cold code 15 one phase holds the other down

At code 15 (1.6 MHz) at ss_cold the driver's phases lock: one phase never rises and the other swings late. The pump_driver bench (`signoff sim ... pump_driver --corner ss_cold --at code=15`, extracted pump, commit 8c55a63) settles at 8.8 mV after 11 windows, with duty 0 and 84.6 %, 14.5 uA into the driver and 0.48 uA of it passed to the pump.

## What the nodes do

We traced it in scratch copies of the same deck (the run folder's header and extracted pump, 1 uA, output from 1.30 V), saving the driver's nodes and device currents for 10 us. The state is set in the first period and does not change after it. Figures below are over 2.25 to 6 us.

- At the operating point the clock is low, so phase 2 is high. Phase 1 never rises above 57 mV after that.
- At each rising clock edge phase 2 first goes up, from 0.32 to 0.48 V. The wide pull-down's gate takes about 80 ns to reach 0.31 V, and its MIM lifts the p-well by 0.27 V on the way. That edge reaches the phase through the p-well's junction with the drain and the gate-drain overlap.
- Phase 2 then falls at about 2.1 V/us. The two pull-downs sink 24 uA, but the pump returns 11 uA of it into the phase while phase 1 stays low. Phase 2 reaches 0.07 V only at the next clock edge.
- Phase 1's pull-up turns on at the edge while its header, gated by phase 2, is still shut. The pull-up's gate charge then pulls the header node from 0.44 to -0.35 V and phase 1 to -0.12 V. The header opens only in the last 30 ns or so, with its n-well at 0.29 V (the 600 kOhm follower averages phase 2, which is high 86 % of the time), and it cannot recharge the header node before the pull-up turns off again.
- Phase 2's own header is gated by phase 1, which stays low, so phase 2 rises at once on the falling clock edge. The lock keeps itself going.

Charge through the wide segment's devices over one period (3.125 to 3.75 us), clock high and clock low half:

| device | phase 1 | phase 2 |
|---|---|---|
| pull-up | 0 and 0 pC | 0.04 and 3.72 pC |
| header | 0.33 and 0.77 pC | 1.24 and 4.93 pC |
| pull-down | 0.89 and 0.91 pC | 3.87 and 0.15 pC |
| pull-up's gate stage, from vin | 0 and 1.99 pC | 1.98 and 0 pC |
| pull-down's gate stage, from vin | 0.01 and 2.87 pC | 3.83 and 0.01 pC |
| into the pump | | -0.88 and 0.93 pC |

The two wide pull-downs' gate stages take 6.7 pC a period, 10.7 uA of the 14.5 uA that the driver draws. Phase 1's header passes charge but its pull-up never conducts, so that charge only moves the header node.

The wide pull-down is the slow element. At 0.31 V of gate and 0.27 V of p-well it passes about 5 nA/um, and each phase also carries the gates of the other phase's two headers (3000 um of PMOS). A run clocked at code 12 for 10 us and then at code 15 locked again within 10 us (duty 81.5 and 0 %), so the lock does not depend on the starting state.

## Driver against pump

Scratch runs of the same deck at ss_cold code 15 with the driver replaced by ideal phases, run until settled or for 1 ms:

| phases | output |
|---|---|
| driver as built (signoff run above) | 8.8 mV |
| 500 Ohm from 0 to 0.35 V pulses with 10 ns edges, on their own source | 1.531 V, settled |
| 500 Ohm switches from the pump's input node, 10 ns control edges | 1.042 V, still falling 9.8 mV a window at 1 ms |

The pump works at code 15 from clean phases, so the lock is the driver's. Note the third row, though. Phases that are drawn through the 2 kOhm source take 11.7 uA even from ideal switches, and the output then falls below 1.2 V. A driver that swings at ss_cold code 15 cannot by itself hold 1.2 V there.

## Quick probes

10 us scratch runs at ss_cold code 15, figures over the last four periods:

| change to the wide segment | phase duty | vin | driver current |
|---|---|---|---|
| none | 0 / 86.2 % | 0.322 V | 14.6 uA |
| header and pull-up swapped (header on the phase side) | 0 / 95.8 % | 0.321 V | 14.7 uA |
| pull-down's gate-driven stage 500 to 1000 um | 0 / 77.8 % | 0.317 V | 17.0 uA |
| pull-down 5000 to 8000 um | 0 / 96.5 % | 0.319 V | 15.9 uA |
| header n-well resistor 600 to 60 kOhm | 0 / 85.4 % | 0.322 V | 14.5 uA |
| a 10 um NMOS on each phase, gated by the 1.8 V clock | 19.2 / 23.1 % | 0.297 V | 26.1 uA |
| the same, with the DTMOS pull-down and its gate stage removed | 35.4 / 33.6 % | 0.314 V | 17.1 uA |
| the same, and the header removed | 45.0 / 44.4 % | 0.319 V | 15.1 uA |

A stronger or larger DTMOS pull-down does not break the lock. A pull-down driven from the 1.8 V clock does, and the header then only costs time and the load of its gate on the other phase.

## Outcome

Three drivers built on that pull-down were run at every judged point (the notes on the gate-driven wide pull-down, the interlocked wide pull-up and the narrow gate-driven wide pull-down). Each swings at ss_cold code 15 (duty 44 to 46 %) and gains 2.5 points of efficiency and 0.95 uA of driver_excess at ff_hot code 0, but each loses 11 to 36 mV of settled output at ss_cold codes 8 and 11, so none was kept. The ideal-phase runs in the note on the interlocked wide pull-up put most of that loss on the rising phase, which dips about 0.2 V below ground when its pull-down lets go.

With the first of them in the working tree, `signoff sim signoff/aegboost.toml startup --corner ss_cold` ran to 550 us and the output averaged 0.105 V over the last 50 us (as built, 1 mV), with 15.7 uA from the source, 14.9 uA of it into the driver. The bench's body-bias step then stopped on the as-built wide segment's node names, so no t_start was printed. Even ideal switches drawing from the pump's input node left the output under 1.2 V (third row of the table above), so a start at ss_cold code 15 should not be expected from a better driver alone.
