* Typical
.LIB mos_tt
  .param sg13g2_hv_nmos_vfbo   = 1.0
  .param sg13g2_hv_nmos_toxo   = 1.0000
  .param sg13g2_hv_pmos_toxo   = 1.0000

  .include sg13g2_moshv_mod.lib
.ENDL mos_ss

* Slow n, Slow p
.LIB mos_ss
  .param sg13g2_hv_nmos_vfbo   = 1.0
  .param sg13g2_hv_nmos_toxo   = 1.0400
  .param sg13g2_hv_pmos_toxo   = 1.0400
.ENDL mos_ss

* Fast n, Fast p
.LIB mos_ff
  .param sg13g2_hv_nmos_vfbo   = 1.0
  .param sg13g2_hv_nmos_toxo   = 0.9600
  .param sg13g2_hv_pmos_toxo   = 0.9600
.ENDL mos_ff
