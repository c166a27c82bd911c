* switch sizing candidate: one of seven slices of a 420 um device, 6 switch
* fingers and 6 cascode fingers of 10 um by 0.13 um, one dummy at each end
.subckt stack_420 d g gc m s b
XS m g s b sg13_lv_nmos w=60u l=0.13u ng=6
XC d gc m b sg13_lv_nmos w=60u l=0.13u ng=6
XD1 s b s b sg13_lv_nmos w=10u l=0.13u ng=1
XD2 s b s b sg13_lv_nmos w=10u l=0.13u ng=1
.ends
