base = "cmim_shared_top"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
devices.C1 = {kind = "capacitor", top = "S", bottom = "B1", units = 2, dummies = 0}
devices.C2 = {kind = "capacitor", top = "S", bottom = "B2", units = 2, dummies = 0}
