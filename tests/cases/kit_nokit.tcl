generator switch_array
kit nokit
w 1.0
