generator switch_array
kit ihp-sg13g2
w 1.0
fingers 2
taps ring
ring_width 0.295
