# The output falls from code 14 to code 15

At tt the whole circuit settles at 1.39 V at code 14 (800 kHz) but only 1.16 V at code 15 (1.6 MHz), so the settled output does not rise with code at the top of the range.

Cause: the driver's own switching current grows with frequency (about 17 uA into vin at code 15), and it drops the input by 34 mV across the 2 kOhm source, five times over at the output. The driver's edges also take about a third of the half period at 1.6 MHz, which returns charge through the switches.

Handled in the logic: a failed decision at code 15 returns to code 14 and holds it with no_pass asserted, and code 15 is kept only when it passes twice in a row. Not fixed in the circuit.
