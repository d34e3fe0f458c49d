* rfnmos_wide, one rfnmosHV instance of 40 fingers of 10 um
.subckt rfnmos_wide g s d vss
XM1 d g s vss sg13_hv_nmos w=400u l=0.45u ng=40 rfmode=1
.ends rfnmos_wide
