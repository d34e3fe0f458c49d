LNA operating point, supply current and reference output
.param vdd=3.3
.param cload=1p

Vdd vdd 0 {vdd}

* BLOCK
Xdut rfin outp outn vdd 0 iref_test lna
Vtest iref_test 0 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.control
op
let idd_ma = -1000 * i(vdd)
let iref_ua = 1e6 * i(vtest)
print idd_ma
print iref_ua
.endc
.end
