generator cap_bank
topology series
bits 2
w 1.42
