# Keeping code 15 on its first pass picked code 15 for a late input

A first version of the logic finished at code 15 as soon as the short decision at code 15 passed after code 14 had failed. In the directed Icarus case where the input arrives 400 us after reset, code 14 was judged after only 78 us of input and failed, code 15 passed 90 us later, and the calibration ended at code 15 instead of within one step of code 4.

Cause: a pass at code 15 after a fail at code 14 can mean the input arrived during the code-14 wait.

Fix: a first pass at code 15 returns to the code-14 check, and code 15 is kept only on a second pass in a row. The case late_400us in the directed runs covers it.
