.subckt bank_ref outp outn vss
C0 outn vss 1f
.ends
