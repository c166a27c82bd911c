kit ihp-sg13g2
w 1.0
