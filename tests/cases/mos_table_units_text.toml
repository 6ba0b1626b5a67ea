# mos_pair with a table that gives the units of A as text
base = "mos_pair"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", units = "4", dummies = 0}
devices.B = {kind = "mos", model = "sg13_hv_nmos", drain = "DB", gate = "GB", source = "S", units = 4, dummies = 0}
