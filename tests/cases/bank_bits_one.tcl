generator cap_bank
bits 1
