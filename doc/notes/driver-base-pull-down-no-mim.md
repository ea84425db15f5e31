# An added base pull-down without its gate-to-body MIM costs as much and gives less

Attempt: 800 um of DTMOS pull-down added to each base segment beside the 800 um one, on the same gate stage, with its body taken from the gate through 600 kOhm but without the gate-to-body MIM. The aim was to save the charge that the MIM drives into the body every cycle at the high codes.

Runs: the pump_driver bench (`signoff sim`, scratch worktree on commit eed5724).

| point | 800 um | 1600 um, both with MIM | 800 um with MIM and 800 um without |
|---|---|---|---|
| tt_cold code 0 | 1.189 V, falling (1.5 ms scratch run) | 1.391 V | 1.332 V, falling 0.4 mV a window |
| ss_cold code 11 | 1.3277 V, driver 8.36 uA | 1.3199 V, 8.81 uA | 1.3132 V, 8.80 uA |
| ff_hot code 0 | 32.0 % | 31.3 % | 30.9 % |

The driver draws as much at ss_cold code 11 as with the MIM, so the body's charge still comes from the same gate node, now through the resistor. The bodies were not probed. By estimate (600 kOhm and a few picofarads of junction capacitance) the body follows the gate with a time constant near a microsecond, which would leave the added device weaker while the transfer current flows and slower to turn off; ss_cold code 11 lost 14.5 mV.

Not kept.
