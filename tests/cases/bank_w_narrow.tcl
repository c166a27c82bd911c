generator cap_bank
w 0.795
