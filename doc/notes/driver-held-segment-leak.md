# A held-off segment with its pull-up gate at ground leaked through the pull-up

First cut of the segmented final stage: the wide segment shared one gate-driven stage between its pull-up and pull-down, as the base segment does, and was held off by holding its clock high. Both final gates then sit at ground, so the pull-down is off, and the pull-up's n-well sat at 1.8 V on its held well clock.

Run: operating points of one pfet_01v8_lvt at ff and 70 C, source at 0.45 V, drain at 0 V (scratch deck on the kit's ff models).

| gate | n-well | drain current |
|---|---|---|
| 0 V (held segment, shared gate stage) | 1.8 V | 1.3 uA/um |
| 0.45 V | 0.45 V (an ordinary off DTMOS device) | 36.5 nA/um |
| 0.45 V (held segment, own gate stage) | 1.8 V | 0.18 nA/um |

Cause: 1.35 V of reverse body bias raises the threshold by far less than the 0.45 V of gate drive, so the held pull-up is still on. In series with the DTMOS header it would pass several microamps at ff_hot whenever the header conducts.

Fix: each segment has one gate-driven stage for the pull-up and one for the pull-down, each on its own clock. A held segment keeps the pull-up gate at vin (its clock held low) and the pull-down gate at ground (its clock held high), so the logic gives the wide segment four clocks, clk_wide_up, clk_wide_up_n, clk_wide_down and clk_wide_down_n.
