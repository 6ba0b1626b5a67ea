base = "rppd_string"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.R2 = {kind = "resistor", ends = ["P", "A"], units = 4, dummies = 0}
devices.R3 = {kind = "resistor", ends = ["A", "B", "P"], units = 4, dummies = 0}
