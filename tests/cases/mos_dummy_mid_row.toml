# one row with a dummy on S between the two A units
base = "mos_end_dummies_2"

[mos]
rows = ["VSS [VSS] VSS | S (GA) DA (GA) S [S] S (GA) DA (GA) S | VSS [VSS] VSS"]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", units = 4, dummies = 0}
