* extracted netlist stand-in
.subckt bank_ref outp outn vss
C0 outp outn 1f
C1 vss outp__2 2000a
C2 outp__3 outp 5f
C3 outn vss 7f
C4 outp vss 0.0005p
C5 outp__7 outn 5e-16
.ends
