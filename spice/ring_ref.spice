* reference switch array sw_ref inside a guard ring in place of its tap row
.subckt ring_ref d g s b
XM1 d g s b sg13_lv_nmos w=96u l=0.13u ng=48
XD1 s b s b sg13_lv_nmos w=2u l=0.13u ng=1
XD2 s b s b sg13_lv_nmos w=2u l=0.13u ng=1
.ends
