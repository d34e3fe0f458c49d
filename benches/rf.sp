LNA small-signal gain, match, reverse isolation and output balance
.param vdd=3.3 rs=50 cload=1p q_lg=30 q_cb=100 f_lo=880e6 f_hi=915e6 t0=290
.param lg=22.265n cb=10p
.param forward=1

* SPIRALS' R, printed with the figures: 0 at the model's band value, 1 held at its DC value
.csparam spiral_r_dc={spiral_dc}

* BLOCK AND LOADS
Xdut rfin outp outn vdd 0 iref_test lna
Vdd vdd 0 {vdd}
Vtest iref_test 0 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* SOURCE PORT, DC BLOCK AND LG
Vs src 0 dc 0 ac {forward}
Rs src rfport {rs} noisy=0
Cb rfport cb1 {cb}
Rcb cb1 lg1 {1/(3.141592653589793*(f_lo+f_hi)*cb*q_cb)}
Lg lg1 lg2 {lg}
Rlg lg2 rfin {3.141592653589793*(f_lo+f_hi)*lg/q_lg}

* OUTPUT PORT
* The 100 ohm differential port sits behind a DC block and is open in the forward run, so the gain
* sees the 1 pF loads alone and neither run moves the operating point.
Vport2 port2 outn dc 0 ac {1-forward}
Rport2 port2 p2 {forward ? 1e15 : 2*rs}
Cport2 p2 outp 1

* 15 POINTS, THE EIGHTH AT THE BAND CENTRE
.ac lin 15 {f_lo} {f_hi}

.control
* FORWARD
run
let gain_db = db((v(outp) - v(outn)) / v(rfport))
let s11_db = db(2 * v(rfport) / v(src) - 1)
let gain_min_db = vecmin(gain_db)
let ripple_db = vecmax(gain_db) - gain_min_db
let s11_max_db = vecmax(s11_db)
let balance = v(outp)[7] / v(outn)[7]
let imbalance_db = abs(db(balance))
let phase_error_deg = 180 - abs(ph(balance)) * 180 / pi
let vin_ratio = mag(v(rfin)[7] / v(rfport)[7])
let centre_mhz = real(frequency[7]) / 1e6

* REVERSE, 50 OHM AT RFPORT AND 100 OHM ACROSS THE OUTPUTS
alterparam forward=0
reset
run
let s12_db = db(2 * sqrt(2) * v(rfport) / v(port2, outn))
let s12_max = vecmax(s12_db)
setplot ac1
let s12_max_db = ac2.s12_max

print gain_min_db
print ripple_db
print s11_max_db
print s12_max_db
print imbalance_db
print phase_error_deg
print vin_ratio
print centre_mhz
print spiral_r_dc
.endc
.end
