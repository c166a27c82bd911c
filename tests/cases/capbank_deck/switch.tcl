generator switch_array
w 2.0
fingers 8
