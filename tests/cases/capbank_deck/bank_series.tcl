generator cap_bank
topology series
bits 5
cap 3.75
w 2.0
fingers 6
