* a spiral of no inner diameter
.subckt zero_diameter la lb sub
XL1 la lb sub inductor2 w=8u s=2.1u d=0u nr_r=3
.ends zero_diameter
