# Q1 and Q2 in a 4 x 4 common centroid inside a ring of twenty dummies
pattern = [
    "DDDDDD",
    "DABAAD",
    "DAAABD",
    "DBAAAD",
    "DAABAD",
    "DDDDDD",
]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
ring_dummies = 20
devices.Q1 = {kind = "hbt", collector = "C1", base = "B1", emitter = "E", units = 12, dummies = 0}
devices.Q2 = {kind = "hbt", collector = "C2", base = "B2", emitter = "E", units = 4, dummies = 0}
