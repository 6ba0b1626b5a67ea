# Ra (A to M) and Rb (M to B) of two units each; M joins exactly two heads but is a port of the table
[rppd]
width = 2.0
length = 6.0
rows = [["VSS VSS", "A a", "M b", "B b", "M a", "VSS VSS"]]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.Ra = {kind = "resistor", ends = ["A", "M"], units = 2, dummies = 0}
devices.Rb = {kind = "resistor", ends = ["M", "B"], units = 2, dummies = 0}
