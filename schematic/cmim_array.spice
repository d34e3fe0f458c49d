* cmim_array, two cap_cmim capacitors of 1:2 from 10 by 10 um units, CA of two and CB of four, inside a ring of 14 dummies
.subckt cmim_array ta ba tb bb vss
XCA1 ta ba cap_cmim w=10u l=10u
XCA2 ta ba cap_cmim w=10u l=10u
XCB1 tb bb cap_cmim w=10u l=10u
XCB2 tb bb cap_cmim w=10u l=10u
XCB3 tb bb cap_cmim w=10u l=10u
XCB4 tb bb cap_cmim w=10u l=10u
XD1 vss vss cap_cmim w=10u l=10u
XD2 vss vss cap_cmim w=10u l=10u
XD3 vss vss cap_cmim w=10u l=10u
XD4 vss vss cap_cmim w=10u l=10u
XD5 vss vss cap_cmim w=10u l=10u
XD6 vss vss cap_cmim w=10u l=10u
XD7 vss vss cap_cmim w=10u l=10u
XD8 vss vss cap_cmim w=10u l=10u
XD9 vss vss cap_cmim w=10u l=10u
XD10 vss vss cap_cmim w=10u l=10u
XD11 vss vss cap_cmim w=10u l=10u
XD12 vss vss cap_cmim w=10u l=10u
XD13 vss vss cap_cmim w=10u l=10u
XD14 vss vss cap_cmim w=10u l=10u
.ends cmim_array
