* a spiral whose turns overflow a float
.subckt turns_overflow la lb sub
XL1 la lb sub inductor2 w=8u s=2.1u d=160u nr_r=1e400
.ends turns_overflow
