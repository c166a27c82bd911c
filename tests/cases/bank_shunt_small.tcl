generator cap_bank
bits 3
cap 2.5
w 1.0
fingers 4
