generator cap_bank
topology series
bits 3
cap 2.5
fingers 4
pull_down 2.63
