* stand-in for an extracted slice on the kit's model, on the ports' own nets:
* two cascode fingers from d to m, one of them turned round, two switch
* fingers from m to s, and wiring from d to b (1 fF), from d to m (5 fF),
* from m to s (2 fF) and between the gates (3 fF)
.subckt stack_kit d g gc m s b
X0 d gc m b sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X1 m gc d b sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X2 m g s b sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X3 s g m b sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
C0 d b 1f
C1 d m 5f
C2 m s 2f
C3 g gc 3f
.ends
