generator switch_array
kit ihp-sg13g2
w 1.0
fingers 1
rows 2
dummies 0
bus 1.0
