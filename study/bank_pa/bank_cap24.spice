* candidate bank for the amplifier: bank_ref's five bits, spare unit and ring of 36
* dummy capacitors, with 2.4 um capacitors and a switch of three 1.8 um fingers per unit

* two 2.4 um cap_cmim from the drains to the unit's node, switched to vss
.subckt bank_cap24_unit outp outn node gate vss
XCP outp node cap_cmim w=2.4u l=2.4u
XCN outn node cap_cmim w=2.4u l=2.4u
XSW node gate vss vss sg13_lv_nmos w=5.4u l=0.13u ng=3
XD1 vss vss vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
* an odd finger count ends on a drain column, so the dummy at that end has the node
XD2 node vss node vss sg13_lv_nmos w=1.8u l=0.13u ng=1
.ends

.subckt bank_cap24 outp outn b0 b1 b2 b3 b4 vss
XU0_0 outp outn n0_0 b0 vss bank_cap24_unit
XU1_0 outp outn n1_0 b1 vss bank_cap24_unit
XU1_1 outp outn n1_1 b1 vss bank_cap24_unit
XU2_0 outp outn n2_0 b2 vss bank_cap24_unit
XU2_1 outp outn n2_1 b2 vss bank_cap24_unit
XU2_2 outp outn n2_2 b2 vss bank_cap24_unit
XU2_3 outp outn n2_3 b2 vss bank_cap24_unit
XU3_0 outp outn n3_0 b3 vss bank_cap24_unit
XU3_1 outp outn n3_1 b3 vss bank_cap24_unit
XU3_2 outp outn n3_2 b3 vss bank_cap24_unit
XU3_3 outp outn n3_3 b3 vss bank_cap24_unit
XU3_4 outp outn n3_4 b3 vss bank_cap24_unit
XU3_5 outp outn n3_5 b3 vss bank_cap24_unit
XU3_6 outp outn n3_6 b3 vss bank_cap24_unit
XU3_7 outp outn n3_7 b3 vss bank_cap24_unit
XU4_0 outp outn n4_0 b4 vss bank_cap24_unit
XU4_1 outp outn n4_1 b4 vss bank_cap24_unit
XU4_2 outp outn n4_2 b4 vss bank_cap24_unit
XU4_3 outp outn n4_3 b4 vss bank_cap24_unit
XU4_4 outp outn n4_4 b4 vss bank_cap24_unit
XU4_5 outp outn n4_5 b4 vss bank_cap24_unit
XU4_6 outp outn n4_6 b4 vss bank_cap24_unit
XU4_7 outp outn n4_7 b4 vss bank_cap24_unit
XU4_8 outp outn n4_8 b4 vss bank_cap24_unit
XU4_9 outp outn n4_9 b4 vss bank_cap24_unit
XU4_10 outp outn n4_10 b4 vss bank_cap24_unit
XU4_11 outp outn n4_11 b4 vss bank_cap24_unit
XU4_12 outp outn n4_12 b4 vss bank_cap24_unit
XU4_13 outp outn n4_13 b4 vss bank_cap24_unit
XU4_14 outp outn n4_14 b4 vss bank_cap24_unit
XU4_15 outp outn n4_15 b4 vss bank_cap24_unit
XUS outp outn nspare vss vss bank_cap24_unit
XC1 vss vss cap_cmim w=2.4u l=2.4u
XC2 vss vss cap_cmim w=2.4u l=2.4u
XC3 vss vss cap_cmim w=2.4u l=2.4u
XC4 vss vss cap_cmim w=2.4u l=2.4u
XC5 vss vss cap_cmim w=2.4u l=2.4u
XC6 vss vss cap_cmim w=2.4u l=2.4u
XC7 vss vss cap_cmim w=2.4u l=2.4u
XC8 vss vss cap_cmim w=2.4u l=2.4u
XC9 vss vss cap_cmim w=2.4u l=2.4u
XC10 vss vss cap_cmim w=2.4u l=2.4u
XC11 vss vss cap_cmim w=2.4u l=2.4u
XC12 vss vss cap_cmim w=2.4u l=2.4u
XC13 vss vss cap_cmim w=2.4u l=2.4u
XC14 vss vss cap_cmim w=2.4u l=2.4u
XC15 vss vss cap_cmim w=2.4u l=2.4u
XC16 vss vss cap_cmim w=2.4u l=2.4u
XC17 vss vss cap_cmim w=2.4u l=2.4u
XC18 vss vss cap_cmim w=2.4u l=2.4u
XC19 vss vss cap_cmim w=2.4u l=2.4u
XC20 vss vss cap_cmim w=2.4u l=2.4u
XC21 vss vss cap_cmim w=2.4u l=2.4u
XC22 vss vss cap_cmim w=2.4u l=2.4u
XC23 vss vss cap_cmim w=2.4u l=2.4u
XC24 vss vss cap_cmim w=2.4u l=2.4u
XC25 vss vss cap_cmim w=2.4u l=2.4u
XC26 vss vss cap_cmim w=2.4u l=2.4u
XC27 vss vss cap_cmim w=2.4u l=2.4u
XC28 vss vss cap_cmim w=2.4u l=2.4u
XC29 vss vss cap_cmim w=2.4u l=2.4u
XC30 vss vss cap_cmim w=2.4u l=2.4u
XC31 vss vss cap_cmim w=2.4u l=2.4u
XC32 vss vss cap_cmim w=2.4u l=2.4u
XC33 vss vss cap_cmim w=2.4u l=2.4u
XC34 vss vss cap_cmim w=2.4u l=2.4u
XC35 vss vss cap_cmim w=2.4u l=2.4u
XC36 vss vss cap_cmim w=2.4u l=2.4u
.ends
