* finger width candidate: 24 switch fingers of 4 um by 0.13 um, each with its cascode finger, one dummy at each end
.subckt stack_w4 d g gc m s b
XS m g s b sg13_lv_nmos w=96u l=0.13u ng=24
XC d gc m b sg13_lv_nmos w=96u l=0.13u ng=24
XD1 s b s b sg13_lv_nmos w=4u l=0.13u ng=1
XD2 s b s b sg13_lv_nmos w=4u l=0.13u ng=1
.ends
