Resistance and capacitance of the rppd and cmim test arrays
* RESISTORS, 1 V across each, RA drawn as three times RB
Xr a1 0 b1 0 0 rppd_array
Va a1 0 1
Vb b1 0 1

* CAPACITORS, 1 V at 1 MHz on each top plate, CB drawn as twice CA
Xc ta 0 tb 0 0 cmim_array
Vta ta 0 dc 0 ac 1
Vtb tb 0 dc 0 ac 1

.control
op
let ra_ohm = -1 / i(va)
let rb_ohm = -1 / i(vb)
let resistor_ratio_error_pct = 100 * abs(ra_ohm / (3 * rb_ohm) - 1)
print ra_ohm rb_ohm resistor_ratio_error_pct
ac lin 1 1meg 1meg
let ca_ff = 1e15 * imag(-i(vta)) / (2 * pi * 1e6)
let cb_ff = 1e15 * imag(-i(vtb)) / (2 * pi * 1e6)
let capacitor_ratio_error_pct = 100 * abs(cb_ff / (2 * ca_ff) - 1)
print ca_ff cb_ff capacitor_ratio_error_pct
.endc
.end
