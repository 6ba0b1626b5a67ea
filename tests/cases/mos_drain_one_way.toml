# one row of two A fingers, each on an island of its own with the drain to the east
base = "mos_end_dummies_2"

[mos]
rows = ["VSS [VSS] VSS | S (GA) DA | S (GA) DA | VSS [VSS] VSS"]
