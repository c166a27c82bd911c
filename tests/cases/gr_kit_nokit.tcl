generator guard_ring
kit nokit
