* a model file with no mismatch parameters
.param sg13g2_lv_pmos_delvto_mm = 0.0022
