* rfnmos_split, 41 fingers of 2 um at 0.5 um drawn as two instances
.subckt rfnmos_split g s d vss
XM1 d g s vss sg13_hv_nmos w=82u l=0.5u ng=41 rfmode=1
.ends rfnmos_split
