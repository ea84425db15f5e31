# Pump resized twice for the slow corner

The first drawn core (PMOS 20 um, 50.4 pF flying capacitors) settles at 1.04 V at ss_cold code 8 even from 500 Ohm bench phases (doc/sweep.md), so it was resized. We chose the size with the segmented clock driver in place, because the driver's own losses decide how much the pump must carry.

First choice, from the sweep: 30 um and 75.6 pF, the smallest size that cleared the trip from bench phases at ss_cold (1.408 V at code 8) while keeping 38.0 % at ff_hot code 0. It was drawn and extracted.

Runs: scratch decks of pump and driver (segmented driver as kept), 1 uA, output from 1.30 V, 600 us; then pump_driver and phase_sag on the extraction.

| pump | view | ss_cold code 8 | ss_cold code 11 | ff_hot code 0 |
|---|---|---|---|---|
| 30 um, 75.6 pF | schematic | 1.315 V | 1.325 V (400 us) | 34.0 % |
| 30 um, 75.6 pF | extracted | 1.277 V, falling | 1.275 V, falling | 34.8 % |
| 35 um, 100.8 pF | schematic | 1.359 V, rising | 1.361 V, rising | 33.0 % |
| 40 um, 100.8 pF | schematic | 1.385 V, rising | | 31.3 % |
| 40 um, 100.8 pF (kept) | extracted | 1.352 V, settled | | 32.0 % |

Efficiencies of the scratch schematic runs are referred to the 0.45 V source; those of the extracted runs (pump_driver) to the input node, as the specification's row is.

Cause of the second step: the extraction cost about 40 mV at ss_cold code 8 with the driver, against 8 mV from bench phases (pump_alone, 1.402 V against 1.41 V). The drawn phase nodes carry the MIM bottom plates and their wiring, so both phase edges come 40 to 80 ns later and the rising phase sits further below vin while the transfer happens.

Fix: PMOS 40 um and 100.8 pF flying capacitors. The extraction then gives 1.352 V at ss_cold code 8 (phase_sag, settled within 0.73 mV a window), 52 mV above the trip, and 32.0 % at ff_hot code 0 (pump_driver), 2 points above the limit. The core grew from 543 x 852 um to 543 x 1278 um.
