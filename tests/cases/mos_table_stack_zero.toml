# mos_stack_row with a table that states stacks of no gate
base = "mos_stack_row"

[table]
rings = {VSS = "ptap"}
dummy_net = "VSS"
end_dummies = 1
devices.A = {kind = "mos", model = "sg13_hv_nmos", drain = "DA", gate = "GA", source = "S", stack = 0, units = 2, dummies = 0}
