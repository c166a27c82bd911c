.subckt bank_ref outp outn vss
C0 outp vss 2x
.ends
