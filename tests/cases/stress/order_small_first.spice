* X1 peaks at 1.2 V and X2 at 1.3 V, X1 listed first
.subckt order a b c vss
X1 a vss cap_cmim w=4.2u l=4.2u
X2 b c vss vss sg13_lv_nmos w=2u l=0.13u
.ends
