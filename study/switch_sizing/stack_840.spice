* switch sizing candidate: one of seven slices of a 840 um device, 12 switch
* fingers and 12 cascode fingers of 10 um by 0.13 um, one dummy at each end
.subckt stack_840 d g gc m s b
XS m g s b sg13_lv_nmos w=120u l=0.13u ng=12
XC d gc m b sg13_lv_nmos w=120u l=0.13u ng=12
XD1 s b s b sg13_lv_nmos w=10u l=0.13u ng=1
XD2 s b s b sg13_lv_nmos w=10u l=0.13u ng=1
.ends
