# C1 and C2 of two MIM units each on their own bottom plates, their top plates joined on the summing node S,
# inside a ring of twelve dummies; tops labelled on TopMetal2 over TopVia2
[cmim]
side = 5.0
pattern = ["DDDD", "DBAD", "DABD", "DDDD"]
devices = {A = ["S", "B1"], B = ["S", "B2"]}
top_metal = "TopMetal2"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
ring_dummies = 12
devices.C1 = {kind = "capacitor", top = "S", bottom = "B1", units = 2, dummies = 0}
devices.C2 = {kind = "capacitor", top = "S", bottom = "B2", units = 2, dummies = 0}
