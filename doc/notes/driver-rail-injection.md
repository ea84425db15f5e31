# Clocked n-wells feed the input from the 1.8 V rail at ff_hot's top codes

Runs: scratch decks of the schematic pump (30 um PMOS, 75.6 pF) with the segmented clock driver, 1 uA, output from 1.30 V, at ff_hot with the 0.45 V source. One variant had a 60 kOhm pull-down body resistor and no MIM coupling capacitor.

With the wide segment clocked at ff_hot code 14, the harvester's mean current reversed to about -19 uA, so charge flowed back into the source, and in the 60 kOhm variant the input node rose to 0.57 V, above the source. Each wide pull-up's n-well swings 0 to 1.8 V on its clock, and its well-to-source junction capacitance sits on the input node. Every rising clock edge couples charge into the input. The driver's own current from the input is smaller at ff_hot than that injected charge, so the net current is drawn from the 1.8 V rail.

Cause: the clocked n-well is a capacitor between the clock pin and the input node, driven at the pump frequency. It is not a failure of the rows (the efficiency row counts only the harvester's power, and ff_hot chooses code 0, where the wide segment is held), but the power comes from the 1.8 V rail and raises the input above the source.

Fix: the 60 kOhm variant was dropped (the kept pull-down resistor is 600 kOhm with its MIM coupling capacitor). The injection itself is not fixed. The 1.8 V rail's power at the chosen code is not yet measured by a bench, and the input level at the wide codes at ff_hot is a finding for the integrator, listed in signoff/pending.
