generator cap_bank
topology series
bits 3
cap 2.5
w 2.0
fingers 4
pull_down 1.5
