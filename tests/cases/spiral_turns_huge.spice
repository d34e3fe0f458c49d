* a spiral of 1e200 turns, a whole number whose inductance overflows
.subckt turns_huge la lb sub
XL1 la lb sub inductor2 w=8u s=2.1u d=160u nr_r=1e200
.ends turns_huge
