# R2 (P to A) and R3 (A to B) of four rppd units each in two rows, every unit in series, one end dummy a row end
[rppd]
width = 2.0
length = 6.0
rows = [
    ["VSS VSS", "P p1", "A b1", "B b3", "A p3", "VSS VSS"],
    ["VSS VSS", "b1 b2", "p1 p2", "p3 p2", "b3 b2", "VSS VSS"],
]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.R2 = {kind = "resistor", ends = ["P", "A"], units = 4, dummies = 0}
devices.R3 = {kind = "resistor", ends = ["A", "B"], units = 4, dummies = 0}
