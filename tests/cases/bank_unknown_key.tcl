generator cap_bank
units 31
