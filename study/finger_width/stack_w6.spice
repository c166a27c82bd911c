* finger width candidate: 16 switch fingers of 6 um by 0.13 um, each with its cascode finger, one dummy at each end
.subckt stack_w6 d g gc m s b
XS m g s b sg13_lv_nmos w=96u l=0.13u ng=16
XC d gc m b sg13_lv_nmos w=96u l=0.13u ng=16
XD1 s b s b sg13_lv_nmos w=6u l=0.13u ng=1
XD2 s b s b sg13_lv_nmos w=6u l=0.13u ng=1
.ends
