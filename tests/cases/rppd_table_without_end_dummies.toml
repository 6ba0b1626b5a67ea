base = "rppd_string"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
devices.R2 = {kind = "resistor", ends = ["P", "A"], units = 4, dummies = 0}
devices.R3 = {kind = "resistor", ends = ["A", "B"], units = 4, dummies = 0}
