.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ vfbo          = '-0.89839*sg13g2_hv_nmos_vfbo'            vfbl          =  0.15096
+ toxo            '7.4256e-09*sg13g2_hv_nmos_toxo'                                         epsroxo       =  3.9
+ lov           =  '6.3866e-08 -((1-pre_layout)*1e-08 )'                                      lovd          =  0.0
+ SWSOA = 'SWSOA'

.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ toxo          =  '6.945e-09*sg13g2_hv_pmos_toxo'                                            epsroxo       =  3.9
