* a wiring capacitor on the gate with a value that is no plain number
.subckt stack_ref d g gc m s b
X0 m g s b sg13_lv_nmos w=10u l=0.13u
X1 d gc m b sg13_lv_nmos w=10u l=0.13u
Cw0 g b 4f
.ends
