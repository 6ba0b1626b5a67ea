# R3 of two units in series through an unlabelled net, and R2 of two around it
[rppd]
width = 2.0
length = 6.0
rows = [["VSS VSS", "P p", "A b", "B b", "A p", "VSS VSS"]]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.R2 = {kind = "resistor", ends = ["P", "A"], units = 2, dummies = 0}
devices.R3 = {kind = "resistor", ends = ["A", "B"], units = 2, dummies = 0}
