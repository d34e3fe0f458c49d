LNA two-port S-parameters from 10 MHz to 10 GHz for the stability factors
.param vdd=3.3 rs=50 cload=1p q_lg=30 q_cb=100 f_lo=880e6 f_hi=915e6 t0=290
.param lg=22.265n cb=10p
.param forward=1

* ngspice 45 has no pi in parameter expressions.
.param pi=3.141592653589793

* The port references follow the corner's rs, since .csparam takes the last .param of a name.
.csparam z01={rs}
.csparam z02={2*rs}

* BLOCK AND LOADS
Xdut rfin outp outn vdd 0 iref_test lna
Vdd vdd 0 {vdd}
Vtest iref_test 0 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* SOURCE PORT, DC BLOCK AND LG
* Rs is the port's termination, so it is left out and its reference goes into the conversion.
* Rport holds rfport at the 0 V that Rs gave it, and at 1e12 ohm it does not show in the result.
I1 0 rfport dc 0 ac {forward}
Rport rfport 0 1e12
Cb rfport cb1 {cb}
Rcb cb1 lg1 {1/(pi*(f_lo+f_hi)*cb*q_cb)}
Lg lg1 lg2 {lg}
Rlg lg2 rfin {pi*(f_lo+f_hi)*lg/q_lg}

* OUTPUT PORT
* The current enters outp and leaves outn, so the common mode stays open as it is behind a
* floating 100 ohm termination.
I2 outn outp dc 0 ac {1-forward}

.control
* OPEN-CIRCUIT Z, 1 A INTO EACH PORT IN TURN
ac dec 50 10meg 10g
alterparam forward=0
reset
ac dec 50 10meg 10g

let z11 = ac1.v(rfport)
let z21 = ac1.v(outp) - ac1.v(outn)
let z12 = v(rfport)
let z22 = v(outp) - v(outn)

* S FROM Z, 50 OHM AT PORT 1 AND 100 OHM AT PORT 2
let n11 = z11 / z01
let n22 = z22 / z02
let n12 = z12 / sqrt(z01 * z02)
let n21 = z21 / sqrt(z01 * z02)
let det = (n11 + 1) * (n22 + 1) - n12 * n21
let s11 = ((n11 - 1) * (n22 + 1) - n12 * n21) / det
let s22 = ((n11 + 1) * (n22 - 1) - n12 * n21) / det
let s12 = 2 * n12 / det
let s21 = 2 * n21 / det

set wr_singlescale
set wr_vecnames
wrdata stability.dat s11 s12 s21 s22
.endc
.end
