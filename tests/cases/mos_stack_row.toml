# one row of A in stacks of three gates, the end dummies stacked alike
base = "mos_end_dummies_2"

[mos]
rows = ["VSS [VSS] [VSS] [VSS] VSS | S (GA) (GA) (GA) DA (GA) (GA) (GA) S | VSS [VSS] [VSS] [VSS] VSS"]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", stack = 3, units = 2, dummies = 0}
