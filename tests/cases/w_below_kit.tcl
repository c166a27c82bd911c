generator switch_array
kit ihp-sg13g2
w 0.145
fingers 4
