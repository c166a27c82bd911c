generator cap_bank
cap wide
