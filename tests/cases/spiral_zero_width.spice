* a spiral of no width
.subckt zero_width la lb sub
XL1 la lb sub inductor2 w=0 s=2.1u d=160u nr_r=3
.ends zero_width
