# two units whose heads meet on two unlabelled nets, so their chain has no ends
[rppd]
width = 2.0
length = 6.0
rows = [["VSS VSS", "a b", "a b", "VSS VSS"]]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.R3 = {kind = "resistor", ends = ["A", "B"], units = 2, dummies = 0}
