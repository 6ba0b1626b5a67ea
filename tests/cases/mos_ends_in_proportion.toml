# ABB, BAB and BBA: A of 6 fingers holds 2 island ends and B of 12 holds 4, the shares of their units
base = "mos_pair"

[mos]
rows = ["ABB", "BAB", "BBA"]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", units = 6, dummies = 0}
devices.B = {kind = "mos", model = "sg13_hv_nmos", drain = "DB", gate = "GB", source = "S", units = 12, dummies = 0}
