generator cap_bank
topology ladder
