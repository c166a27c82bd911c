generator cap_bank
bits 7
