LNA reference start-up from a vdd ramp
.param vdd=3.3
.param cload=1p
.param ramp=1u

* benches/startup.py runs this deck with rfmode=1 dropped from the schematic, since the kit's NQS
* model stops these ramps with a timestep too small at some points.

* The dc value is what op uses; tran starts from the ramp's 0 V at time 0.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* BLOCK
Xdut rfin outp outn vdd 0 iref_test lna
Vtest iref_test 0 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.control
setplot new
set results = $curplot
let operating = vector(3)
let settled_1us = vector(3)
let settled_1ms = vector(3)
let finished = 1

* OPERATING POINT AT FULL VDD
op
let {$results}.operating[0] = v(xdut.s4)
let {$results}.operating[1] = v(xdut.x)
let {$results}.operating[2] = i(vtest)

* 1 US RAMP, LAST POINT 10 US AFTER ITS END
tran 10n 11u
let last = length(time) - 1
if time[last] < 11u * 0.999999
  let {$results}.finished = 0
end
let {$results}.settled_1us[0] = v(xdut.s4)[last]
let {$results}.settled_1us[1] = v(xdut.x)[last]
let {$results}.settled_1us[2] = i(vtest)[last]

* 1 MS RAMP, LAST POINT 10 US AFTER ITS END
alterparam ramp=1m
reset
tran 1u 1.01m
let last = length(time) - 1
if time[last] < 1.01m * 0.999999
  let {$results}.finished = 0
end
let {$results}.settled_1ms[0] = v(xdut.s4)[last]
let {$results}.settled_1ms[1] = v(xdut.x)[last]
let {$results}.settled_1ms[2] = i(vtest)[last]

* RATIOS AND WORST DEPARTURE OF EACH RAMP
setplot $results
let ratios_1us = settled_1us / operating
let ratios_1ms = settled_1ms / operating
let startup_1us_pct = 100 * vecmax(abs(ratios_1us - 1))
let startup_1ms_pct = 100 * vecmax(abs(ratios_1ms - 1))
let ptat_1us_ratio = ratios_1us[0]
let ctat_1us_ratio = ratios_1us[1]
let sum_1us_ratio = ratios_1us[2]
let ptat_1ms_ratio = ratios_1ms[0]
let ctat_1ms_ratio = ratios_1ms[1]
let sum_1ms_ratio = ratios_1ms[2]

* A tran that stops early leaves a last point short of its end, and gives no figures.
if finished
  print startup_1us_pct
  print startup_1ms_pct
  print ptat_1us_ratio
  print ctat_1us_ratio
  print sum_1us_ratio
  print ptat_1ms_ratio
  print ctat_1ms_ratio
  print sum_1ms_ratio
else
  echo startup: a tran stopped before its end
end
.endc
.end
