generator cap_bank
bits 2
fingers 15
