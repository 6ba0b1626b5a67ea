# a third C1 unit in place of the dummy at the south-west corner
base = "cmim_shared_top"

[cmim]
side = 5.0
pattern = ["ADDD", "DBAD", "DABD", "DDDD"]
devices = {A = ["S", "B1"], B = ["S", "B2"]}
top_metal = "TopMetal2"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
ring_dummies = 12
devices.C1 = {kind = "capacitor", top = "S", bottom = "B1", units = 3, dummies = 0}
devices.C2 = {kind = "capacitor", top = "S", bottom = "B2", units = 2, dummies = 0}
