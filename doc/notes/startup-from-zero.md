# The pump does not start from zero with the 1 uA load

The startup bench (all nodes at zero, code 15, 1 uA load) does not reach 1.20 V. Scratch runs at tt with a pulse clock and the real driver ended 300 us at 0.11 V (code 15), 0.70 V (400 kHz) and 0.25 V (100 kHz). Without the load the pump reaches 1.20 V in 229 us at 400 kHz, but only 0.77 V after 300 us at code 15.

Cause: from zero the flying nodes sit about one phase swing too low. The NMOS switches have only about 0.29 V of gate drive and cannot restore them, and during the driver's 100 to 150 ns edges both flying nodes of a stage are half way, so the PMOS switches return charge from each stage node. With ideal clocks of 20 ns edges the same pump started in 91 us, so the driver's edge rate under this load is the limit.

Attempts so far, all scratch runs at tt from zero with the 1 uA load over 400 us:

- Wider pump NMOS switches: 320 um each starts at 400 kHz (1.20 V at 390 us) but ends at 0.13 V at code 15, and 640 um ends at 0.06 V. The switches are not the limit at code 15.
- A final driver stage whose NMOS is gate-driven by the 1.8 V clock (a departure from the planned DTMOS stage, tried only to find the limit): 0.31 V at code 15 and 1.16 V at 400 kHz. Faster falling edges help, but not enough, and the PMOS then crowbars the NMOS on each edge.

The startup bench itself gives t_start = 0.55 ms (the whole run, 1.20 V never reached) with 0.114 V at the end, at tt. Not fixed yet. The row startup stays open with its best figure. Ways to try next: a start-up path that precharges the flying nodes from vin, a driver whose edge rate does not depend on the pump's state, and a load that stays off until the output is good.

A first start-up run also stopped with "timestep too small" once the ideal 1 uA sink pulled the output below ground. The bench load now fades to zero below about 0.2 V, as a real load's does.
