* a spiral of no turns
.subckt zero_turns la lb sub
XL1 la lb sub inductor2 w=8u s=2.1u d=160u nr_r=0
.ends zero_turns
