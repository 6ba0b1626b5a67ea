# the p+ ring checked against a table that asks for an n+ ring on VSS
cell = "ptap_ring"

[table]
rings = {VSS = "ntap"}
