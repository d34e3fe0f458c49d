* rfnmos_unit, 8 fingers of 5 um at the minimum length
.subckt rfnmos_unit g s d vss
XM1 d g s vss sg13_hv_nmos w=40u l=0.45u ng=8 rfmode=1
.ends rfnmos_unit
