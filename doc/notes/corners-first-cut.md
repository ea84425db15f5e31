# The first cut misses rows at ss_cold and ff_hot

Runs: `signoff sim signoff/aegboost.toml top --corner ss_cold` and `--corner ff_hot`, schematic.

At ss_cold the output, started at 1.30 V, collapses to 0.007 V. Code 14 fails, code 15 fails, and the logic holds code 14 with no_pass. The DTMOS NMOS at 0.35 V and 0 C is about 3.7 times weaker than at tt (R_on x W of 3.4 MOhm um from the sizing tables), so the driver's falling edges and the pump's NMOS switches both run out of strength.

At ff_hot the output holds (1.304 V at code 1) but the efficiency is 13.9 %. Of 24.6 uA drawn from the input, 23.6 uA goes through the clock driver. At 0.45 V the body junction of a DTMOS NMOS passes about 28 nA/um, and the driver needs about 2000 um of DTMOS NMOS (half of it forward biased at any time) to work at tt.

Not fixed yet. Both conflict with each other through the NMOS width, so the next attempt has to change the driver rather than its sizes.
