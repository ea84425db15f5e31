settled output at codes 13 and 14: the search needs it to rise up to code 14

.include ../circuits/pump.sp
.include ../circuits/clock_driver.sp
.param code = 13
.param load = 1u
.include pump_driver.inc

.save v(vout)

.control
* 150 us is about ten output time constants at these codes; the mean is taken over the last
* eight pump periods of each run.
let t_stop = 150e-6
let vout_13 = -99
let vout_14 = -99

tran 2n $&t_stop
let t_start = t_stop - 8*2*(16 - 13)/3.2e6
meas tran vout_13 avg v(vout) from=$&t_start to=$&t_stop > measures.log

alterparam code = 14
reset
tran 2n $&t_stop
let t_start = t_stop - 8*2*(16 - 14)/3.2e6
meas tran vout_14 avg v(vout) from=$&t_start to=$&t_stop > measures.log

if vout_13 = -99
  echo "code_step: the code-13 measure failed"
  quit 1
end
if vout_14 = -99
  echo "code_step: the code-14 measure failed"
  quit 1
end
let step = 1000*(vout_14 - vout_13)
echo "vout_13 = $&vout_13"
echo "vout_14 = $&vout_14"
echo "step_13_14 = $&step"
.endc

.end
