Mirror ratio error of mirror_n and mirror_p
.param vdd=3.3
.param unit_current=25u
.param drain_offset=0

Vdd vdd 0 {vdd}

* NMOS MIRROR, 1:4
Iinn 0 inn {unit_current}
Xn inn outn 0 mirror_n
Eholdn holdn 0 inn 0 1
Voutn outn holdn {drain_offset}

* PMOS MIRROR, 1:1:2 AS 2:2:4 UNITS
Iinp inp 0 {2*unit_current}
Xp inp outp1 outp2 vdd 0 mirror_p
Eholdp holdp 0 inp 0 1
Voutp1 outp1 holdp {drain_offset}
Voutp2 outp2 holdp {drain_offset}

* ERROR OF EACH OUTPUT
.control
op
let error_n = 100 * (-i(voutn) / (4 * @iinn[dc]) - 1)
let error_p1 = 100 * (i(voutp1) / @iinp[dc] - 1)
let error_p2 = 100 * (i(voutp2) / (2 * @iinp[dc]) - 1)
let ratio_error_pct = abs(error_n)
if abs(error_p1) > ratio_error_pct
  let ratio_error_pct = abs(error_p1)
end
if abs(error_p2) > ratio_error_pct
  let ratio_error_pct = abs(error_p2)
end
print ratio_error_pct
.endc
.end
