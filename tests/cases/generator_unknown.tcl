generator nosuch
kit ihp-sg13g2
