# The first cut's input current at ff_hot, split by terminal

The first cut drew 24.6 uA from the input at ff_hot, 23.5 uA of it through the driver, against about 19 uA that the known parts explained.

Runs: scratch copies of the first-cut driver with a 0 V meter on every source and body, in front of the first-cut pump at code 0, ff_hot, with the 1.8 V clocks through sky130_fd_sc_hd__buf_2. The switching run was averaged over 60 to 100 us, and two more runs held the clocks at each level.

| part | current |
|---|---|
| final NMOS body, on device (800 um at 0.43 V) | 3.8 uA while on |
| final PMOS off current (130 um, VGS = VBS = 0) | 4.3 uA while off |
| middle NMOS body, on device (200 um) | 1.2 uA while on |
| middle PMOS off current (40 um) | 1.4 uA while off |
| all static parts, either clock level | 10.9 uA |
| switching run, driver supply | 20.8 uA |

Cause: an off pfet_01v8_lvt at L = 0.35 um passes about 34 nA/um at VDS = 0.43 V and 70 C, more than three times the figure held in the plan for VDS near zero. The DTMOS NMOS bodies add 5 uA. The 10 uA that appears only while switching is the pump's transfer current (about 4 uA) and crowbar current on the slow edges of the middle stage.

Fix: the driver in circuits/clock_driver.sp. Its only DTMOS stage has a body resistor on the NMOS and an L = 0.5 um pull-up in series with a header, and the gate-driven stage's PMOS is reverse biased when off (see driver-pmos-off-current.md).
