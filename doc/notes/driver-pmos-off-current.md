# No lvt PMOS holds the driver's bounds at both ss_cold and ff_hot

The plan bounds the driver at two ends: each phase high within 5 % of vin at ss_cold, and at most 1.5 uA of supply current beyond the pump's transfer current at ff_hot, code 0.

Runs: single 10 um devices at L = 0.35 um unless noted, body on gate, on at |VGS| = |VDS| = vin, off at VGS = 0 and |VDS| = vin (scratch operating points).

| device | on, ss_cold | off, ff_hot | ratio |
|---|---|---|---|
| pfet_01v8_lvt | 131 nA/um | 36.5 nA/um | 3.6 |
| pfet_01v8_lvt, L = 0.5 um | 23.7 nA/um | 2.95 nA/um | 8.0 |
| pfet_01v8_lvt, L = 0.8 um | 9.0 nA/um | 0.58 nA/um | 15.5 |
| two pfet_01v8_lvt in series | 41 nA/um | 9.8 nA/um | 4.2 |
| pfet_01v8 | 0.0007 nA/um | | |
| pfet_01v8_hvt | 0.00005 nA/um | | |
| nfet_01v8_lvt | 20.5 nA/um | 0.014 nA/um | 1460 |

The higher-threshold PMOS devices do not conduct at 0.35 V even with the body forward biased, so the lvt device is the only choice.

Cause: while a phase is high the pull-up carries the pump's transfer current, 4 uA at 1 uA of load. Holding the level within 17 mV needs about 4.4 kOhm at ss_cold, which is 260 um of lvt PMOS at L = 0.35 um. At ff_hot that width leaks about 9 uA. At L = 0.5 um the same drive leaks 4 uA and loads the gate-driven stage with six times the capacitance.

Outcome: the two bounds cannot both hold with these devices. We kept the ff_hot side closer, because it is a row of the specification (efficiency), and the driver rows at ss_cold stay open with their figures.
