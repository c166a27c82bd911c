generator cross_pair
kit nokit

