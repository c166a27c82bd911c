generator cap_bank
topology series
w 1.415
