* planted, a cell with one known worst pair
.subckt planted p n g vss
X0 p g vss vss sg13_lv_nmos w=2u l=0.13u
X1 p n cap_cmim w=4.2u l=4.2u
X2 g vss vss rppd w=0.5u l=2u
.ends
