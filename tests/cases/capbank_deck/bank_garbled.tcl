generator cap_bank
cap 3.0 um
