# ABBA in both rows: every centroid still on the array's, but A holds both ends of each unit island
base = "mos_pair"

[mos]
rows = ["ABBA", "ABBA"]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", units = 8, dummies = 0}
devices.B = {kind = "mos", model = "sg13_hv_nmos", drain = "DB", gate = "GB", source = "S", units = 8, dummies = 0}
