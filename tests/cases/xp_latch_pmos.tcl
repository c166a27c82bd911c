generator cross_pair
kit ihp-sg13g2
device sg13_lv_pmos
latch 1
