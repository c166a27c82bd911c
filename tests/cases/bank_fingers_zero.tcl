generator cap_bank
fingers 0
