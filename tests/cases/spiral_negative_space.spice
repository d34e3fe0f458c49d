* a spiral of negative space
.subckt negative_space la lb sub
XL1 la lb sub inductor2 w=8u s=-2.1u d=160u nr_r=3
.ends negative_space
