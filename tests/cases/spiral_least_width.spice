* a spiral of the least width a float holds above zero
.subckt least_width la lb sub
XL1 la lb sub inductor2 w=5e-324 s=2.1u d=160u nr_r=3
.ends least_width
