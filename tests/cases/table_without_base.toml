base = "small_array"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
devices.Q1 = {kind = "hbt", collector = "C1", emitter = "E", units = 4, dummies = 0}
devices.Q2 = {kind = "hbt", collector = "C2", base = "B2", emitter = "E", units = 1, dummies = 4}
