* lna, the EGSM LNA from kit devices and the inductor2 model
* Written by `python3 -m zebwire.sizing.lna schematic` from schematic/lna.point.json, which the
* sizing search chose; edit the generator or rerun the search, not this file.
.subckt lna rfin outp outn vdd vss iref_test
* REFERENCE, PTAT LOOP
XPa a1 pb vdd vdd sg13_hv_pmos w=10u l=2u ng=4
XPb pb pb vdd vdd sg13_hv_pmos w=10u l=2u ng=4
XM3c a1 a1 a2 vss sg13_hv_nmos w=8u l=2u ng=1
XM3 a2 a2 vss vss sg13_hv_nmos w=8u l=2u ng=1
XM4c pb a1 a4 vss sg13_hv_nmos w=32u l=2u ng=4
XM4 a4 a2 s4 vss sg13_hv_nmos w=32u l=2u ng=4
XRs s4 vss vss rppd w=1u l=26u

* START-UP, off once pb and a1 are within a threshold of each other
XS1 pb pb a1 vss sg13_hv_nmos w=4u l=0.5u ng=1

* REFERENCE, CTAT BRANCH
XPc1 g2 pb vdd vdd sg13_hv_pmos w=10u l=2u ng=4
XMc1 g2 x vss vss sg13_hv_nmos w=40u l=1u ng=8
XMc2 pc g2 x vss sg13_hv_nmos w=10u l=1u ng=2
XRc x vss vss rppd w=1u l=200u
XPc pc pc vdd vdd sg13_hv_pmos w=10u l=2u ng=4

* TEST OUTPUT AND CASCODE BIAS
XPtp iref_test pb vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1
XPtc iref_test pc vdd vdd sg13_hv_pmos w=10u l=2u ng=4
XPvp vcas pb vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1
XPvc vcas pc vdd vdd sg13_hv_pmos w=10u l=2u ng=4
XMv1 vcas vcas v1 vss sg13_hv_nmos w=10u l=0.45u ng=2
XMv2 v1 v1 vss vss sg13_hv_nmos w=20u l=0.5u ng=4
XCv vcas vss cap_cmim w=36.46u l=36.46u

* BIAS REPLICA OF M1, its drain held at M1's drain by its cascode
XPrp rtop pb vdd vdd sg13_hv_pmos w=12.5u l=2u ng=5
XPrc rtop pc vdd vdd sg13_hv_pmos w=50u l=2u ng=20
XMr2_1 rtop vcas rcasc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XMr2_2 rtop vcas rcasc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XMr1_1 rcasc rtop rsource vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XMr1_2 rcasc rtop rsource vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XRr rsource vss vss rppd w=4u l=1.135u
XCr rtop vss cap_cmim w=36.46u l=36.46u
XRb rtop rfin vss rppd w=1u l=115.8u

* GAIN STAGE
XM1_1 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_2 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_3 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_4 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_5 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_6 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_7 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_8 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_9 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_10 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_11 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_12 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_13 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_14 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_15 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_16 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_17 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_18 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_19 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_20 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_21 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_22 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_23 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_24 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_25 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_26 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_27 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_28 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_29 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_30 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_31 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_32 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_33 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_34 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_35 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_36 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_37 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_38 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_39 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_40 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_41 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_42 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_43 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_44 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_45 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_46 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_47 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM1_48 casc rfin s1 vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_1 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_2 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_3 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_4 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_5 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_6 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_7 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_8 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_9 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_10 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_11 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_12 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_13 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_14 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_15 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_16 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_17 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_18 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_19 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_20 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_21 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_22 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_23 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_24 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_25 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_26 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_27 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_28 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_29 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_30 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_31 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_32 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_33 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_34 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_35 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_36 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_37 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_38 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_39 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_40 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_41 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_42 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_43 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_44 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_45 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_46 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_47 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XM2_48 tank vcas casc vss sg13_hv_nmos w=5u l=0.45u ng=1 rfmode=1
XCex rfin s1 cap_cmim w=22.31u l=22.31u
XLs s1 vss vss inductor2 w=8u s=2.1u d=191.2u nr_r=3
XLd vdd tank vss inductor2 w=5u s=2.1u d=363.3u nr_r=9
XRsh vdd tank vss rppd w=2u l=14.69u

* CONVERTER
XCc tank ga cap_cmim w=25.77u l=25.77u
XCg gb vss cap_cmim w=36.46u l=36.46u
XRd1 vdd vb vss rppd w=1u l=114.6u
XRd2 vb vss vss rppd w=1u l=140.2u
XRga vb ga vss rppd w=1u l=154.5u
XRgb vb gb vss rppd w=1u l=154.5u
XMa outn ga sa vss sg13_hv_nmos w=140u l=0.45u ng=28
XMb outp gb sb vss sg13_hv_nmos w=140u l=0.45u ng=28
XRsa sa tail vss rppd w=4u l=2.87u
XRsb sb tail vss rppd w=4u l=2.87u
XRLa vdd outn vss rppd w=4u l=15.14u
XRLb vdd outp vss rppd w=4u l=15.14u
XPnp nt pb vdd vdd sg13_hv_pmos w=7.5u l=2u ng=3
XPnc nt pc vdd vdd sg13_hv_pmos w=30u l=2u ng=12
XMtd nt nt vss vss sg13_hv_nmos w=10u l=1u ng=2
XMt tail nt vss vss sg13_hv_nmos w=495u l=1u ng=99
.ends lna
