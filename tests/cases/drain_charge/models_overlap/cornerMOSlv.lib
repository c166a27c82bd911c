* stand-in for the kit's corner library

.LIB mos_tt
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .param sg13g2_lv_nmos_cjorbot= 1.0000
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param sg13g2_lv_nmos_toxovo = 2.0000
  .param sg13g2_lv_nmos_cjorbot= 2.0000
.ENDL mos_tt_mismatch

.LIB mos_ss
  .param sg13g2_lv_nmos_toxovo = 1.0400
  .param sg13g2_lv_nmos_cjorbot= 1.0800
.ENDL mos_ss
