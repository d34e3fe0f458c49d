* diffpair, interdigitated pair of eight sg13_hv_nmos units a side with four dummies
.subckt diffpair ga gb da db s vss
XMA1 da ga s vss sg13_hv_nmos w=4u l=1u ng=1
XMA2 da ga s vss sg13_hv_nmos w=4u l=1u ng=1
XMA3 da ga s vss sg13_hv_nmos w=4u l=1u ng=1
XMA4 da ga s vss sg13_hv_nmos w=4u l=1u ng=1
XMA5 da ga s vss sg13_hv_nmos w=4u l=1u ng=1
XMA6 da ga s vss sg13_hv_nmos w=4u l=1u ng=1
XMA7 da ga s vss sg13_hv_nmos w=4u l=1u ng=1
XMA8 da ga s vss sg13_hv_nmos w=4u l=1u ng=1
XMB1 db gb s vss sg13_hv_nmos w=4u l=1u ng=1
XMB2 db gb s vss sg13_hv_nmos w=4u l=1u ng=1
XMB3 db gb s vss sg13_hv_nmos w=4u l=1u ng=1
XMB4 db gb s vss sg13_hv_nmos w=4u l=1u ng=1
XMB5 db gb s vss sg13_hv_nmos w=4u l=1u ng=1
XMB6 db gb s vss sg13_hv_nmos w=4u l=1u ng=1
XMB7 db gb s vss sg13_hv_nmos w=4u l=1u ng=1
XMB8 db gb s vss sg13_hv_nmos w=4u l=1u ng=1
XD1 s s s vss sg13_hv_nmos w=4u l=1u ng=1
XD2 s s s vss sg13_hv_nmos w=4u l=1u ng=1
XD3 s s s vss sg13_hv_nmos w=4u l=1u ng=1
XD4 s s s vss sg13_hv_nmos w=4u l=1u ng=1
.ends diffpair
