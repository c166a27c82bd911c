generator cap_bank
topology series
pull_down 2.64
