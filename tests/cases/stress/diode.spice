* planted with a diode, which the monitor does not know
.subckt planted p n g vss
X0 p g vss vss sg13_lv_nmos w=2u l=0.13u
D1 a b dnone
.ends
