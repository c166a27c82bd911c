generator switch_array
kit ihp-sg13g2
w 0.8
fingers 2
rows 1
dummies 1
bus 1.0
taps ring
