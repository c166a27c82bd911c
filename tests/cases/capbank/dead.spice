* stand-in for bank_ref with no response: the units hang from vss in place
* of outp and outn
.subckt bank_ref outp outn b0 b1 b2 b3 b4 vss
X0_0 vss vss n0_0 b0 vss capbank_unit
X1_0 vss vss n1_0 b1 vss capbank_unit
X1_1 vss vss n1_1 b1 vss capbank_unit
X2_0 vss vss n2_0 b2 vss capbank_unit
X2_1 vss vss n2_1 b2 vss capbank_unit
X2_2 vss vss n2_2 b2 vss capbank_unit
X2_3 vss vss n2_3 b2 vss capbank_unit
X3_0 vss vss n3_0 b3 vss capbank_unit
X3_1 vss vss n3_1 b3 vss capbank_unit
X3_2 vss vss n3_2 b3 vss capbank_unit
X3_3 vss vss n3_3 b3 vss capbank_unit
X3_4 vss vss n3_4 b3 vss capbank_unit
X3_5 vss vss n3_5 b3 vss capbank_unit
X3_6 vss vss n3_6 b3 vss capbank_unit
X3_7 vss vss n3_7 b3 vss capbank_unit
X4_0 vss vss n4_0 b4 vss capbank_unit
X4_1 vss vss n4_1 b4 vss capbank_unit
X4_2 vss vss n4_2 b4 vss capbank_unit
X4_3 vss vss n4_3 b4 vss capbank_unit
X4_4 vss vss n4_4 b4 vss capbank_unit
X4_5 vss vss n4_5 b4 vss capbank_unit
X4_6 vss vss n4_6 b4 vss capbank_unit
X4_7 vss vss n4_7 b4 vss capbank_unit
X4_8 vss vss n4_8 b4 vss capbank_unit
X4_9 vss vss n4_9 b4 vss capbank_unit
X4_10 vss vss n4_10 b4 vss capbank_unit
X4_11 vss vss n4_11 b4 vss capbank_unit
X4_12 vss vss n4_12 b4 vss capbank_unit
X4_13 vss vss n4_13 b4 vss capbank_unit
X4_14 vss vss n4_14 b4 vss capbank_unit
X4_15 vss vss n4_15 b4 vss capbank_unit
Xspare vss vss nspare vss vss capbank_unit
.ends
