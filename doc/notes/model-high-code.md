# The model missed the settled output at code 15 by 84 mV at tt

The first model bench at tt fitted alpha, R_on and I_x at codes 2 and 13 (0.5 and 0.9 uA) and put code 15 at 1.412 V against 1.328 V on transistors (extracted pump, 1 uA), 84 mV over the 50 mV bound of the model_highest row. Code 0 was 30 mV high.

Cause: at code 13 the transfer is nearly complete (1/(4 f R_on C) is about 1.7, so coth is 1.07), so the fit hardly sees R_on, and it placed 5.4 kOhm with a negative stage loss (I_x = -165 nA) to follow the two loads. At code 15 the incomplete transfer term grows with R_on, so an R_on that is too small leaves the model high there. The model's input drop at code 15 was not the cause: its vin was 10 mV below the transistors', which lowers the model.

Attempts, each a full model bench at tt and ff_hot:

- Codes 2 and 14 instead of 2 and 13: R_on 8.1 kOhm, I_x -201 nA. Code 15 was 66 mV high at tt. At ff_hot code 15 was 39 mV low and code 0 46 mV low.
- A dead time of the phases in the transfer, t_on = 1/(2f) - t_dead, with the 53 ns that the driver's duty cycle gives at code 14 (offline refit of the tt runs): code 15 moved by 6 mV. Dropped.
- I_x held at zero or above, because it stands for leakage and junction current. At tt the bound holds (I_x = 0), and the fit gives alpha 1.037, R_on 14.9 kOhm and an RMS error of 15.9 mV at the fitted points. Code 0 is 2 mV high, code 15 44 mV high and code 2 (chosen) 17 mV low. ff_hot does not reach the bound and is unchanged.

Fix: the fit uses codes 2 and 14 with I_x bounded at zero, and model_highest is met at tt (43.8 mV) and ff_hot (-39.4 mV) with little room. The remaining error has the shape of a switch resistance that grows with frequency, which a constant R_on cannot follow. alpha above 1 at tt is a sign of the same thing: it carries part of the frequency dependence.
