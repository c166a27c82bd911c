* stand-in for an extracted slice: one cascode finger from d to m, one switch
* finger from m to s and a dummy on s, with wiring from d to b (1 fF), from d
* to m (5 fF), from m to s (2 fF) and between the gates (3 fF)
.subckt stack_hand d g gc m s b
X0 d__n1 gc__n2 m__n3 b__n4 sg13_lv_nmos ad=1p pd=11u as=1p ps=11u w=10u l=0.13u pre_layout=0
X1 s__n5 g__n6 m__n3 b__n4 sg13_lv_nmos ad=1p pd=11u as=1p ps=11u w=10u l=0.13u pre_layout=0
X2 s__n5 b__n4 s__n5 b__n4 sg13_lv_nmos ad=1p pd=11u as=0 ps=0 w=10u l=0.13u pre_layout=0
Rw0 d d__n1 0.5
Cw0 d__n1 b__n4 1e-15
Cw1 d__n1 m__n3 5e-15
Cw2 m__n3 s__n5 2f
Cw3 g__n6 gc__n2 3f
.ends stack_hand
