# the hbt_array table: 384 Q1 and 96 Q2 units in 24 x 20 sites inside a ring of 92 dummies
# The 22 rows of 26 sites are given by hbt_array_pattern in the matching tests, a lattice of their own.

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
ring_dummies = 92
devices.Q1 = {kind = "hbt", collector = "C1", base = "B1", emitter = "E", units = 384, dummies = 0}
devices.Q2 = {kind = "hbt", collector = "C2", base = "B2", emitter = "E", units = 96, dummies = 0}
