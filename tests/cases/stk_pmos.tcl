generator switch_array
kit ihp-sg13g2
device sg13_lv_pmos
w 2.0
fingers 4
cascode 1
