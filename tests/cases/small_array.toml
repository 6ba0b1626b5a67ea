# Q1 on the corners, Q2 in the centre, four dummies
pattern = ["ADA", "DBD", "ADA"]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
devices.Q1 = {kind = "hbt", collector = "C1", base = "B1", emitter = "E", units = 4, dummies = 0}
devices.Q2 = {kind = "hbt", collector = "C2", base = "B2", emitter = "E", units = 1, dummies = 4}
