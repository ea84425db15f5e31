# One pump clock gave overlapping phases

The first driver took one 1.8 V clock. One phase chain had three stages after the input stage and the other had two, for the two polarities. With the final stages sized up, the output at code 14 was only 0.98 V and at code 15 0.78 V at tt.

Cause: the extra stage delays one phase against the other on both edges, so on one edge the rising phase starts before the falling one has finished. Both flying nodes of a stage are then high together, and both NMOS switches return charge to the stage input.

Fix: the logic provides a registered complementary pair, clk_pump and clk_pump_n, and each phase has its own three-stage chain from one of them. The middle stages are skewed (200/40 um) so each phase rises late and falls early, with a gap of about 20 ns at tt. The driver gained the port clk_n.
