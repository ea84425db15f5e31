# The settled output falls from code 13 to code 14

The code_step bench (pump and driver at codes 13 and 14, 150 us each from 1.30 V) gives -32 mV at tt, -106 mV at ss_cold and -4.6 mV at ff_hot with the extracted pump (clean-clone CI run of commit 9504783). The search still ends correctly at tt and ff_hot, because code 14 passes the trip there, but the rising output that the search assumes is not there.

## Cause

The driver's supply current grows with the pump frequency and drops vin across the 2 kOhm source. We reran the tt deck from a copy with the driver fed from an ideal 0.35 V source and everything else unchanged: code 13 gave 1.635 V and code 14 gave 1.652 V, a step of +16.7 mV. With the driver on the input, the same pump gives 1.486 and 1.454 V. The pump itself gains with frequency, and the driver's extra current takes more than that gain away. The current is split by terminal in startup-from-zero.md: at 1.6 MHz about 7.4 pF a phase on the final stage's gates and 7 pF a phase on the phase node, both charged from vin.

## Attempts

Scratch copies of the tt code_step deck, extracted pump and driver edited in the copy:

| change | code 13 | code 14 | step |
|---|---|---|---|
| none | 1.486 V | 1.454 V | -32.0 mV |
| final driver NMOS 2000 to 1000 um with half its MIM | 1.459 V | 1.424 V | -35.2 mV |
| gate-to-body MIM of the final NMOS 14.4 to 7.2 pF | 1.483 V | 1.450 V | -32.3 mV |
| pump NMOS switches 160 to 320 um | 1.466 V | 1.425 V | -40.9 mV |

A smaller final NMOS saves supply current but slows the falling phase by as much. Less gate-to-body coupling changes nothing. Wider pump switches load the flying nodes and the driver. None was kept.

## Outcome

The code_step row stays open with its best figure. Closing it needs a driver that switches less capacitance from vin at the top codes, for example one that recycles charge between the two phases, which the present driver does not do. The same change is what start-up from zero needs.
