* input_pair, the LNA's input device M1 with its cascode M2
.subckt input_pair g1 s1 g2 d2 vss
XM1 casc g1 s1 vss sg13_hv_nmos w=480u l=0.45u ng=96 rfmode=1
XM2 d2 g2 casc vss sg13_hv_nmos w=480u l=0.45u ng=96 rfmode=1
.ends input_pair
