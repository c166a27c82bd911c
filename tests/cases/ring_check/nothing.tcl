# metal1 alone
fill m1 0 0 2.0 2.0
