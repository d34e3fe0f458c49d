* mirror_n, 1:4 current mirror of sg13_hv_nmos units with two dummies
.subckt mirror_n in out vss
XM0 in in vss vss sg13_hv_nmos w=4u l=2u ng=1
XM1a out in vss vss sg13_hv_nmos w=4u l=2u ng=1
XM1b out in vss vss sg13_hv_nmos w=4u l=2u ng=1
XM1c out in vss
XM1d out in vss vss sg13_hv_nmos w=4u l=2u ng=1
XD1 vss vss vss vss sg13_hv_nmos w=4u l=2u ng=1
XD2 vss vss vss vss sg13_hv_nmos w=4u l=2u ng=1
.ends mirror_n
