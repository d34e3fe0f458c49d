* rppd_array, two rppd resistors of 3:1 from 1 by 5 um units, RA of six in series and RB of two, with four dummies
.subckt rppd_array a1 a2 b1 b2 vss
XRA1 a1 ra1 vss rppd w=1u l=5u
XRA2 ra1 ra2 vss rppd w=1u l=5u
XRA3 ra2 ra3 vss rppd w=1u l=5u
XRA4 ra3 ra4 vss rppd w=1u l=5u
XRA5 ra4 ra5 vss rppd w=1u l=5u
XRA6 ra5 a2 vss rppd w=1u l=5u
XRB1 b1 rb1 vss rppd w=1u l=5u
XRB2 rb1 b2 vss rppd w=1u l=5u
XD1 vss vss vss rppd w=1u l=5u
XD2 vss vss vss rppd w=1u l=5u
XD3 vss vss vss rppd w=1u l=5u
XD4 vss vss vss rppd w=1u l=5u
.ends rppd_array
