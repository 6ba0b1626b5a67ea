# three units meet on one unlabelled net, so no two of them are in series
[rppd]
width = 2.0
length = 6.0
rows = [["VSS VSS", "A n", "B n", "C n", "VSS VSS"]]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.R3 = {kind = "resistor", ends = ["A", "B"], units = 2, dummies = 0}
