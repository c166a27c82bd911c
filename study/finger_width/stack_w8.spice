* finger width candidate: 12 switch fingers of 8 um by 0.13 um, each with its cascode finger, one dummy at each end
.subckt stack_w8 d g gc m s b
XS m g s b sg13_lv_nmos w=96u l=0.13u ng=12
XC d gc m b sg13_lv_nmos w=96u l=0.13u ng=12
XD1 s b s b sg13_lv_nmos w=8u l=0.13u ng=1
XD2 s b s b sg13_lv_nmos w=8u l=0.13u ng=1
.ends
