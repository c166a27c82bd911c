* halves, a cell whose inner net m lies halfway between its ports
.subckt halves a b vss
R1 a m 1k
R2 m b 1k
X0 m vss vss vss sg13_lv_nmos w=2u l=0.13u
.ends
