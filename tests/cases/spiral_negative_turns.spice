* a spiral of minus one turn
.subckt negative_turns la lb sub
XL1 la lb sub inductor2 w=8u s=2.1u d=160u nr_r=-1
.ends negative_turns
