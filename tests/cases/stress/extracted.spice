* ext_pair in the form of an RC extraction, with sub-nets joined by wiring
.subckt ext_pair p n g
+ vss
X0 p__label0xt1 g__label2xt0 vss__label3xt4 vss__label3xt2 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u
+ w=2u l=0.13u pre_layout=0
X1 n1__label4xt3 n__label1xt2 cap_cmim l=4.2u w=4.2u
X2 vss__label3xt7 g__label2xt5 vss__label3xt7 vss__label3xt8 sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 g__label2xt5 p__label0xt0 vss__label3xt8 rppd w=0.5u l=2u
Rw0 p p__label0xt1 0.52
Rw1 p__label0xt1 n1__label4xt3 1.87
Rw2 p__label0xt1
+ p__label0xt0 0.03
Rw3 n n__label1xt2 2.41
Rw4 g g__label2xt0 12.2
Rw5 g__label2xt0 g__label2xt5 3.1
Rw6 vss vss__label3xt4 0.8
Rw7 vss__label3xt4 vss__label3xt2 1.1
Rw8 vss vss__label3xt7 0.6
Rw9 vss__label3xt7 vss__label3xt8 0.9
Cw0 p__label0xt1 vss 0.81f
Cw1 n1__label4xt3 vss 0.35f
Cw2 n__label1xt2 g__label2xt0 0.12f
Cw3 g__label2xt5 vss 0.2f
.ends ext_pair
