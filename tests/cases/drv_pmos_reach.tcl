generator driver
kit ihp-sg13g2
stages 2
taper 4.0
fingers 8
force vdd
w 4.0
ratio 5.0
