LNA reference output current over temperature
.param vdd=3.3
.param cload=1p

Vdd vdd 0 {vdd}

* BLOCK
Xdut rfin outp outn vdd 0 iref_test lna
Vtest iref_test 0 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* IREF_TEST AT -40, 27 AND 125 C
.control
setplot new
set results = $curplot
let currents = vector(3)
let index = 0
foreach celsius -40 27 125
  option temp=$celsius
  op
  let {$results}.currents[{$results}.index] = i(vtest)
  let {$results}.index = {$results}.index + 1
end
setplot $results
let bias_change_pct = 100 * (vecmax(currents) - vecmin(currents)) / currents[1]
print bias_change_pct
.endc
.end
