generator cap_bank
kit nokit
