generator cap_bank
cap 1.99
