generator cap_bank
bits 4
cap 3.0
w 2.0
fingers 4
