* finger width candidate: 50 switch fingers of 2 um by 0.13 um, each with its cascode finger, one dummy at each end
.subckt stack_w2 d g gc m s b
XS m g s b sg13_lv_nmos w=100u l=0.13u ng=50
XC d gc m b sg13_lv_nmos w=100u l=0.13u ng=50
XD1 s b s b sg13_lv_nmos w=2u l=0.13u ng=1
XD2 s b s b sg13_lv_nmos w=2u l=0.13u ng=1
.ends
