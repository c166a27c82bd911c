generator cap_bank
fingers 16
