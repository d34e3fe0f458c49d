* a spiral whose width overflows a float
.subckt width_overflow la lb sub
XL1 la lb sub inductor2 w=1e999u s=2.1u d=160u nr_r=3
.ends width_overflow
