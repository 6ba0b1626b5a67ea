# Q1 on the corners, Q2 in the centre, four dummies
pattern = ["ADA", "DBD", "ADA"]

[table]
rings = ["VSS"]
dummy_net = "VSS"
devices.Q1 = {kind = "hbt", net = "C1", units = 4, dummies = 0}
devices.Q2 = {kind = "hbt", net = "C2", units = 1, dummies = 4}
