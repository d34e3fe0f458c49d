Input offset of diffpair
.param vdd=3.3
.param tail_current=200u
.param transimpedance=1e9

Vdd vdd 0 {vdd}

* PAIR
Xdut ga gb da db s 0 diffpair
Itail s 0 {tail_current}
Vda vdd da 0
Vdb vdd db 0

* OFFSET LOOP
Vcm cm 0 {vdd/2}
Bloop diff 0 V = -{transimpedance} * (i(Vda) - i(Vdb))
Ega ga cm diff 0 0.5
Egb gb cm diff 0 -0.5

.control
op
let offset_mv = 1000 * abs(v(ga) - v(gb))
print offset_mv
.endc
.end
