generator cap_bank
topology series
pull_down 0.49
