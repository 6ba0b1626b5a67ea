# ABB over BBA: centroids on the array's, but A of 4 fingers holds 2 island ends and B of 8 holds 2 as well
base = "mos_pair"

[mos]
rows = ["ABB", "BBA"]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", units = 4, dummies = 0}
devices.B = {kind = "mos", model = "sg13_hv_nmos", drain = "DB", gate = "GB", source = "S", units = 8, dummies = 0}
