generator switch_array
kit ihp-sg13g2
w 0.795
fingers 4
