# one row with two dummies at its west end
base = "mos_pair"

[mos]
rows = ["VSS [VSS] VSS [VSS] VSS | S (GA) DA (GA) S | VSS [VSS] VSS"]
devices = {A = ["DA", "GA"]}
left = ["DA", "GA", "S"]
right = ["VSS"]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", units = 2, dummies = 0}
