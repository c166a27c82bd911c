* a stack whose cascode gate reaches no finger
.subckt stack_ref d g gc m s b
X0 m g s b sg13_lv_nmos w=10u l=0.13u
X1 d b m b sg13_lv_nmos w=10u l=0.13u
.ends
