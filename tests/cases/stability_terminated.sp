LNA two-port S-parameters from terminated ports, the second method for the stability bench
.param vdd=3.3 rs=50 cload=1p q_lg=30 q_cb=100 f_lo=880e6 f_hi=915e6 t0=290
.param lg=22.265n cb=10p
.param forward=1

* ngspice 45 has no pi in parameter expressions.
.param pi=3.141592653589793

.csparam z01={rs}
.csparam z02={2*rs}

* BLOCK AND LOADS
Xdut rfin outp outn vdd 0 iref_test lna
Vdd vdd 0 {vdd}
Vtest iref_test 0 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* SOURCE PORT, DC BLOCK AND LG
* Each port is driven with 2 V behind its reference in turn, so its incident wave is 1 / sqrt(z0).
Vs src 0 dc 0 ac {2*forward}
Rs src rfport {rs} noisy=0
Cb rfport cb1 {cb}
Rcb cb1 lg1 {1/(pi*(f_lo+f_hi)*cb*q_cb)}
Lg lg1 lg2 {lg}
Rlg lg2 rfin {pi*(f_lo+f_hi)*lg/q_lg}

* OUTPUT PORT, 100 OHM ACROSS THE OUTPUTS
* The outputs sit at the same DC level, so the termination takes no DC block. A 1 F block
* left errors of 2e-6 in S22, since its admittance swamps the rest of the matrix.
Vport2 port2 outn dc 0 ac {2*(1-forward)}
Rport2 port2 outp {2*rs}

.control
ac dec 50 10meg 10g
alterparam forward=0
reset
ac dec 50 10meg 10g

* WAVES AT THE TERMINATED PORTS
let s11 = ac1.v(rfport) - 1
let s21 = (ac1.v(outp) - ac1.v(outn)) * sqrt(z01 / z02)
let s22 = v(outp) - v(outn) - 1
let s12 = v(rfport) * sqrt(z02 / z01)

set wr_singlescale
set wr_vecnames
wrdata terminated.dat s11 s12 s21 s22
.endc
.end
