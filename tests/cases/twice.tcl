generator switch_array
kit ihp-sg13g2
w 1.0
w 2.0
