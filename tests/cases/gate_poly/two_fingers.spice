* stand-in for an extracted stack_ref: two switch fingers on g__1, a
* two-finger cascode device on gc and a dummy with its gate on b
.subckt stack_ref d g gc m s b
X0 m g__1 s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.13u pre_layout=0
X1 s g__1 m b sg13_lv_nmos w=10u l=0.13u pre_layout=0
X2 d gc m b sg13_lv_nmos w=20u l=0.13u ng=2 pre_layout=0
X3 s b s b sg13_lv_nmos w=10u l=0.13u pre_layout=0
Rw0 g g__1 11.0
Cw0 b g__1 4e-15
Cw1 g gc 1e-15
Cw2 gc b 3e-15
Cw3 d b 2e-15
.ends
