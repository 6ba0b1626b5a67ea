# Q2 owns dummies on the dummy net of the ring
base = "hbt_ring"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
ring_dummies = 20
devices.Q1 = {kind = "hbt", collector = "C1", base = "B1", emitter = "E", units = 12, dummies = 0}
devices.Q2 = {kind = "hbt", collector = "C2", base = "B2", emitter = "E", units = 4, dummies = 4}
