generator guard_ring
kit ihp-sg13g2
# sides sized for the largest spare that the pitch leaves at their ends
box {0 0 2.16 12.24}
tap p
width 5.0
pitch 11.865
