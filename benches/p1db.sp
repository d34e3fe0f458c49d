LNA input 1 dB compression from coherent transients at the band centre
.param vdd=3.3 rs=50 cload=1p q_lg=30 q_cb=100 f_lo=880e6 f_hi=915e6 t0=290
.param lg=22.265n cb=10p

* ngspice 45 has no pi in parameter expressions.
.param pi=3.141592653589793

* POWER AND TONE
.param pin_dbm=-40
.csparam tone={(f_lo+f_hi)/2}

* SPIRALS' R, printed with the figures: 0 at the model's band value, 1 held at its DC value
.csparam spiral_r_dc={spiral_dc}

* BLOCK AND LOADS
Xdut rfin outp outn vdd 0 iref_test lna
Vdd vdd 0 {vdd}
Vtest iref_test 0 0
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* SOURCE PORT, DC BLOCK AND LG
* The EMF's peak is sqrt(8 rs P), which makes pin_dbm available from the port.
Vs src 0 dc 0 sin(0 {sqrt(8*rs*1e-3*10^(pin_dbm/10))} {(f_lo+f_hi)/2})
Rs src rfport {rs} noisy=0
Cb rfport cb1 {cb}
Rcb cb1 lg1 {1/(pi*(f_lo+f_hi)*cb*q_cb)}
Lg lg1 lg2 {lg}
Rlg lg2 rfin {pi*(f_lo+f_hi)*lg/q_lg}

.control
* WINDOW, in periods of the tone
* Two periods of settling at T/32 read the compression at -21, -20 and -19 dBm within 0.011 dB of
* 200 periods at T/128 at ff and -40 C, and within 0.036 dB at ss and 125 C.
let settle = 2
let window = 16
let steps = 32

* The tran times go through shell variables, because a vector of this plot is out of reach once tran
* has made its own. Echo gives them 6 digits, which moves each end of the window by at most 2e-4 of
* a period.
let period = 1 / tone
let step = period / steps
let start = settle * period
let stop = (settle + window) * period
set tstep = "$&step"
set tstart = "$&start"
set tstop = "$&stop"
set wr_singlescale
set wr_vecnames
print spiral_r_dc
echo dbm tone_hz end_s file > p1db_sweep.txt

* ONE TRANSIENT PER AVAILABLE POWER, THE SMALL-SIGNAL REFERENCE FIRST
* linearize fills the whole window even after a tran that stopped early, so each row also gives the
* time that the tran reached.
foreach dbm -40 -24 -22 -21 -20 -19 -18 -16 -14
  alterparam pin_dbm=$dbm
  reset
  tran $tstep $tstop $tstart $tstep
  let end = time[length(time) - 1]
  set end = "$&end"
  linearize v(outp) v(outn) v(src)
  let vd = v(outp) - v(outn)
  let vsrc = v(src)
  wrdata p1db_{$dbm}.txt vd vsrc
  echo $dbm $&tone $end p1db_{$dbm}.txt >> p1db_sweep.txt
end
.endc
.end
