# C1 and C2 of two units each in a 2 x 2 array with no dummy ring, as the table states
[cmim]
side = 5.0
pattern = ["BA", "AB"]
devices = {A = ["S", "B1"], B = ["S", "B2"]}

[table]
rings = {VSS = "ptap"}
ring_dummies = 0
devices.C1 = {kind = "capacitor", top = "S", bottom = "B1", units = 2, dummies = 0}
devices.C2 = {kind = "capacitor", top = "S", bottom = "B2", units = 2, dummies = 0}
