generator cap_bank
cap 20.01
