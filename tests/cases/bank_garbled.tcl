generator cap_bank
bits 5 6
