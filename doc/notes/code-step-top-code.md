# No top code of the search has the output rising into it at every corner

The code_step row asks the settled output at the search's top code to be above that at the code below it. With the top code at 11 it misses at tt (-1.96 mV) and ss_cold (-15.4 mV) and is met at ff_hot (+5.5 mV), clean-clone CI run of commit 6c725e9. We measured two other top codes: 8, the lowest code that runs the driver's wide segment, where the ss_cold output peaks, and 9.

## Runs

The code_step deck (extracted pump and driver, 1 uA, from 1.30 V in 50 us windows until the mean moves less than 0.5 mV over two windows, or 1 ms) at codes 10 and 11 in that CI run, and scratch copies of the same flattened decks with codes 7 and 8, and 8 and 9, on the working tree of commit 8c55a63 (same circuit).

| corner | code 7 | code 8 | code 9 | code 10 | code 11 | 8 minus 7 | 9 minus 8 | 11 minus 10 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.5089 V | 1.6089 V | 1.6128 V | 1.6144 V | 1.6124 V | +100.1 mV | +3.9 mV | -1.96 mV |
| ss_cold | 0.315 V, still falling 44 mV a window at 1 ms | 1.3514 V | 1.3495 V | 1.3425 V | 1.3270 V | about +1 V | -1.9 mV | -15.4 mV |
| ff_hot | 1.8968 V | 1.8941 V | 1.9083 V | 1.9192 V | 1.9247 V | -2.8 mV | +14.3 mV | +5.5 mV |

## Cause

The output against code is flat near its top at every corner, and its peak sits at a different code at each. At ss_cold it peaks at code 8, the first code with the wide segment, and falls above it because the driver's switched charge grows with frequency and pulls vin down behind the 2 kOhm source (doc/notes/code-step-driver-current.md). At ff_hot the base segment alone is strong enough, so at code 8 the wide segment adds only its gate charge and well current, which costs 2.8 mV against the 12.5 % higher frequency. At tt the output still rises to code 10 and falls 2 mV to code 11.

## Outcome

Every measured top code misses at one corner at least: 8 at ff_hot (by 2.8 mV), 9 at ss_cold (by 1.9 mV), 10 and 11 at ss_cold, where the output falls through every measured code above 8 (1.3495, 1.3425 and 1.3270 V at codes 9 to 11, 1.162 V at code 14). Top code 9 comes closest, with one miss of 1.9 mV instead of two. We kept 11: moving the check code and the top of the search changes the logic, its bench, the model and the calibration-time analysis for a row that would still miss, and with 11 every code from the lowest passing one up to the top passes at every corner, by 27 mV or more at ss_cold, which is what the search relies on. code_step stays open with its best figure. Closing it needs a driver whose input current grows more slowly with frequency than the pump's gain, which is the same change that start-up from zero at code 15 needs.
