generator cap_bank
bits 2.5
