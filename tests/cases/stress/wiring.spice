* planted with wiring alone
.subckt planted p n g vss
Rw0 p n 10
Rw1 g vss 10
Cw0 p vss 1f
.ends
