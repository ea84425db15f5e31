# Pump switches sized to the width budget collapsed

The first pump used DTMOS switches within the width budget of the plan (about 7.5 um of NMOS a switch, 60 um in the pump). With ideal clocks at code 8 and typical, the output fell from 1.30 V to 0.17 V.

Cause: at VGS = VBS = 0.35 V the nfet_01v8_lvt at L = 0.35 um conducts only about 50 nA/um at 50 mV (R_on x W of about 0.9 MOhm um at tt and 3.4 MOhm um at ss_cold, from the sizing tables). A 7.5 um switch is about 120 kOhm, not the 10 kOhm that the output budget assumes.

Fix: 160 um NMOS and 60 um PMOS a switch. With ideal clocks the output at code 8 is then 1.53 V at tt, and a start-up from zero at code 15 reaches 1.20 V in 91 us at tt and 433 us at ss_cold. 80 um switches held the output once up but stalled near 0.7 V when started from zero with the 1 uA load. The junction current budget at ff_hot no longer holds with this width, which is one reason for the efficiency miss at ff_hot.
