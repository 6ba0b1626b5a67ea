# the PMOS pattern checked against a table that asks for NMOS
base = "mos_pair_pmos"

[table]
rings = {VDD = "ntap"}
dummy_net = "VDD"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", units = 4, dummies = 0}
devices.B = {kind = "mos", model = "sg13_hv_nmos", drain = "DB", gate = "GB", source = "S", units = 4, dummies = 0}
