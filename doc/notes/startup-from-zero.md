# The pump does not start from zero at code 15 within 0.5 ms at tt

From all nodes at zero at code 15 (1.6 MHz) with the 1 uA load, the startup bench at tt ends its 550 us run at 0.835 V (extracted pump, clean-clone CI run of commit 9504783). At ff_hot it reaches 1.20 V in 47 us; at ss_cold it does not start.

## Where the time goes

The output rises almost linearly, about 1.2 V/ms near 0.5 ms, so the pump behaves as a current source of about 1.3 uA against the 1 uA load. The flying nodes swing about 0.29 V, and the NMOS switches work in weak inversion there.

The input current is the cause. At code 15 the driver draws 20 uA of the 21.6 uA input, so vin sits at 0.308 V instead of 0.35 V behind the 2 kOhm source. We split the driver's supply by terminal in a scratch pump_driver deck at tt, code 15 (extracted pump, 0 V meters on each supply branch):

| branch, both phases | current |
|---|---|
| first stage (charges node n, the final stage's gates) | 7.4 uA, about 7.4 pF a phase |
| final stage through the header, pump transfer | 5.4 uA |
| final stage through the header, phase edges | 7.0 uA, about 7 pF a phase (MIM bottom plates, drains, flying-node parasitics) |
| well diodes, p-well ring | under 1 nA |

Every part is C V f of capacitance that the design needs, so at 1.6 MHz the driver costs 40 mV of input. A scratch startup run with the driver fed from an ideal 0.35 V source (everything else unchanged) reached 1.20 V in 105 us and settled at 1.66 V. The pump is fast enough once its input is not pulled down.

## Attempts

Scratch runs of the startup deck at tt, extracted pump edited in the copy:

| change | output at 300 us | output at 550 us |
|---|---|---|
| none | 0.55 V | 0.835 V |
| output capacitor 201.6 to 100.8 pF | 0.74 V | 1.06 V |
| the same, and pump NMOS switches 160 to 320 um | 0.83 V | not run |
| the same output capacitor, and the final driver NMOS 2000 to 1000 um with half its MIM | 0.50 V | not run |

A smaller output capacitor helps in proportion and is not enough. Wider switches gain little because they load the flying nodes and the driver. A smaller driver NMOS saves 3 uA but slows the falling phase, which costs more than the input it saves. None was kept.

Earlier attempts on the first driver (wider pump NMOS at 320 and 640 um, a gate-driven final stage) are superseded by the driver now in place.

## Outcome

The startup row stays open at tt and ss_cold with its best figure. Closing it needs less switched capacitance at 1.6 MHz, for example charge recycling between the two phases and between the two final-stage gates during the non-overlap time, which the driver does not have yet.

A first start-up run also stopped with "timestep too small" once the ideal 1 uA sink pulled the output below ground. The bench load now fades to zero below about 0.2 V, as a real load's does.
