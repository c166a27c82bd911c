generator cap_bank
cap 3.755
