generator cap_bank
topology shunt
bits 5
cap 2.6
w 1.75
l 0.15
fingers 2
