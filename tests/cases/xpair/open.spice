* stand-in pair whose drains reach nothing
.subckt xpair_ref da db s b
R1 s b 1k
.ends
