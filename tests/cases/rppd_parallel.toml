# two units side by side between A and B
[rppd]
width = 2.0
length = 6.0
rows = [["VSS VSS", "A B", "A B", "VSS VSS"]]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.R3 = {kind = "resistor", ends = ["A", "B"], units = 2, dummies = 0}
