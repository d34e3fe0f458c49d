* mirror_p, 1:1:2 current mirror of sg13_hv_pmos units placed as 2:2:4 with four dummies
.subckt mirror_p in out1 out2 vdd vss
XM0a in in vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XM0b in in vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XM1a out1 in vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XM1b out1 in vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XM2a out2 in vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XM2b out2 in vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XM2c out2 in vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XM2d out2 in vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XD1 vdd vdd vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XD2 vdd vdd vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XD3 vdd vdd vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XD4 vdd vdd vdd vdd sg13_hv_pmos w=4u l=2u ng=1
.ends mirror_p
