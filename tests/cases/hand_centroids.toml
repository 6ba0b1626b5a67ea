# Q1 bottom left, Q2 top right and moved, two dummies
pattern = ["AD", "DB"]
move = [{site = [1, 1], dx = 0.04, dy = -0.02}]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
devices.Q1 = {kind = "hbt", collector = "C1", base = "B1", emitter = "E", units = 1, dummies = 0}
devices.Q2 = {kind = "hbt", collector = "C2", base = "B2", emitter = "E", units = 1, dummies = 2}
