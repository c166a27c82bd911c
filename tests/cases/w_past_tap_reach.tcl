generator switch_array
kit ihp-sg13g2
w 17.935
bus 4.0
