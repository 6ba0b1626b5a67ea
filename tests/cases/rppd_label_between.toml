# the same string with M labelled but named by no device, so the four units are one resistor from A to B
base = "rppd_port_between"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.R3 = {kind = "resistor", ends = ["A", "B"], units = 4, dummies = 0}
