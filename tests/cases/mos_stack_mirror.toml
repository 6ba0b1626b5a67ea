# mos_mirror_pair with every finger and every dummy a series stack of three gates
base = "mos_mirror_pair"

[mos]
stack = 3

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.REF = {kind = "mos", model = "sg13_hv_nmos", drain = "DREF", gate = "G", source = "VSS", stack = 3, units = 4, dummies = 0}
devices.OUT = {kind = "mos", model = "sg13_hv_nmos", drain = "DOUT", gate = "G", source = "VSS", stack = 3, units = 4, dummies = 0}
