# mos_pair drawn as PMOS in an n-well ring on VDD
base = "mos_pair"

[mos]
polarity = "p"
rail = "VDD"
right = ["DB", "GB", "VDD"]

[table]
rings = {VDD = "ntap"}
dummy_net = "VDD"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_pmos", drain = "DA", gate = "GA", source = "S", units = 4, dummies = 0}
devices.B = {kind = "mos", model = "sg13_hv_pmos", drain = "DB", gate = "GB", source = "S", units = 4, dummies = 0}
