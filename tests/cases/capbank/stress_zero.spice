* stand-in for bank_ref: the ideal bank with three nodes held by sources,
* code 0 and code 31 told apart by b4. At code 0 n2_1 (switch off) sits at
* -0.2 V; at code 31 n4_12 (switch on) sits at -0.1 V and nspare (switch
* off) at -0.05 V. The worst of each stress is at code 0: 1.5 V from outp to
* n2_1, 200 mV forward and 200 mV on an off gate.
.subckt bank_ref outp outn b0 b1 b2 b3 b4 vss
X0_0 outp outn n0_0 b0 vss capbank_unit
X1_0 outp outn n1_0 b1 vss capbank_unit
X1_1 outp outn n1_1 b1 vss capbank_unit
X2_0 outp outn n2_0 b2 vss capbank_unit
X2_1 outp outn n2_1 capbank_caps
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
X4_12 outp outn n4_12 capbank_caps
X4_13 outp outn n4_13 b4 vss capbank_unit
X4_14 outp outn n4_14 b4 vss capbank_unit
X4_15 outp outn n4_15 b4 vss capbank_unit
Xspare outp outn nspare capbank_caps
Rshunt outp vss 100k
Bpin2_1 n2_1 vss V = v(b4, vss) > 0.6 ? 0 : -0.2
Bpin4_12 n4_12 vss V = v(b4, vss) > 0.6 ? -0.1 : 0
Bpinspare nspare vss V = v(b4, vss) > 0.6 ? -0.05 : 0
.ends
