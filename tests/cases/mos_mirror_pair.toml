# a mirror whose sources are on the rail, so each end dummy shares the row's diffusion
[mos]
polarity = "n"
rows = ["OR", "RO"]
devices = {R = ["DREF", "G"], O = ["DOUT", "G"]}
source = "VSS"
rail = "VSS"
width = 1.0
length = 0.5
left = ["DREF", "G"]
right = ["DOUT", "VSS"]

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.REF = {kind = "mos", model = "sg13_hv_nmos", drain = "DREF", gate = "G", source = "VSS", units = 4, dummies = 0}
devices.OUT = {kind = "mos", model = "sg13_hv_nmos", drain = "DOUT", gate = "G", source = "VSS", units = 4, dummies = 0}
