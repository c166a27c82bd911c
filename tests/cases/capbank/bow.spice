* stand-in for bank_ref: the ideal bank (1600 fF + 50 fF * code) with 150 fF
* more at every code but 5 to 9 and 250 fF more at codes 20 to 25. The least
* capacitance is 1750 fF at code 0, the greatest 3300 fF at code 31, the INL
* -3 lsb at codes 5 to 9 and +5 lsb at codes 20 to 25, and the least Q
* omega * 1750 fF * 100 kohm at code 0.
.subckt bank_ref outp outn b0 b1 b2 b3 b4 vss
X0_0 outp outn n0_0 b0 vss capbank_unit
X1_0 outp outn n1_0 b1 vss capbank_unit
X1_1 outp outn n1_1 b1 vss capbank_unit
X2_0 outp outn n2_0 b2 vss capbank_unit
X2_1 outp outn n2_1 b2 vss capbank_unit
X2_2 outp outn n2_2 b2 vss capbank_unit
X2_3 outp outn n2_3 b2 vss capbank_unit
X3_0 outp outn n3_0 b3 vss capbank_unit
X3_1 outp outn n3_1 b3 vss capbank_unit
X3_2 outp outn n3_2 b3 vss capbank_unit
X3_3 outp outn n3_3 b3 vss capbank_unit
X3_4 outp outn n3_4 b3 vss capbank_unit
X3_5 outp outn n3_5 b3 vss capbank_unit
X3_6 outp outn n3_6 b3 vss capbank_unit
X3_7 outp outn n3_7 b3 vss capbank_unit
X4_0 outp outn n4_0 b4 vss capbank_unit
X4_1 outp outn n4_1 b4 vss capbank_unit
X4_2 outp outn n4_2 b4 vss capbank_unit
X4_3 outp outn n4_3 b4 vss capbank_unit
X4_4 outp outn n4_4 b4 vss capbank_unit
X4_5 outp outn n4_5 b4 vss capbank_unit
X4_6 outp outn n4_6 b4 vss capbank_unit
X4_7 outp outn n4_7 b4 vss capbank_unit
X4_8 outp outn n4_8 b4 vss capbank_unit
X4_9 outp outn n4_9 b4 vss capbank_unit
X4_10 outp outn n4_10 b4 vss capbank_unit
X4_11 outp outn n4_11 b4 vss capbank_unit
X4_12 outp outn n4_12 b4 vss capbank_unit
X4_13 outp outn n4_13 b4 vss capbank_unit
X4_14 outp outn n4_14 b4 vss capbank_unit
X4_15 outp outn n4_15 b4 vss capbank_unit
Xspare outp outn nspare vss vss capbank_unit
Rshunt outp vss 100k
Bcode code vss V = (v(b0, vss) > 0.6) + 2 * (v(b1, vss) > 0.6) + 4 * (v(b2, vss) > 0.6)
+ + 8 * (v(b3, vss) > 0.6) + 16 * (v(b4, vss) > 0.6)
Cgap outp gap 150f
Bgap gap vss I = v(gap, vss) * ((v(code) > 4.5 && v(code) < 9.5) ? 1e-12 : 1e4)
Cbump outp bump 250f
Bbump bump vss I = v(bump, vss) * ((v(code) > 19.5 && v(code) < 25.5) ? 1e4 : 1e-12)
.ends
