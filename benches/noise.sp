LNA noise figure against the 50 ohm source port
.param vdd=3.3 rs=50 cload=1p q_lg=30 q_cb=100 f_lo=880e6 f_hi=915e6 t0=290
.param lg=22.265n cb=10p

* BLOCK AND LOADS
Xdut rfin outp outn vdd 0 iref_test lna
Vdd vdd 0 {vdd}
Vtest iref_test 0 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* SOURCE PORT, DC BLOCK AND LG
* Rs is noiseless, and noise.py adds its 4 k t0 rs, so that a hot corner does not heat the source.
Vs src 0 dc 0 ac 1
Rs src rfport {rs} noisy=0
Cb rfport cb1 {cb}
Rcb cb1 lg1 {1/(3.141592653589793*(f_lo+f_hi)*cb*q_cb)}
Lg lg1 lg2 {lg}
Rlg lg2 rfin {3.141592653589793*(f_lo+f_hi)*lg/q_lg}

* THE BAND, WITH EVERY GENERATOR'S SHARE
.noise v(outp,outn) vs lin 15 {f_lo} {f_hi} 1

.control
run
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
