# A and B in AB over BA, one unit of each a row, W 1 um and L 0.5 um
[mos]
polarity = "n"
rows = ["AB", "BA"]
devices = {A = ["DA", "GA"], B = ["DB", "GB"]}
source = "S"
rail = "VSS"
width = 1.0
length = 0.5
left = ["DA", "GA", "S"]
right = ["DB", "GB", "VSS"]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", units = 4, dummies = 0}
devices.B = {kind = "mos", model = "sg13_hv_nmos", drain = "DB", gate = "GB", source = "S", units = 4, dummies = 0}
