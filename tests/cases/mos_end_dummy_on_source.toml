# one row whose west end dummy is tied to S, not to the rail
base = "mos_end_dummies_2"

[mos]
rows = ["S [S] S | S (GA) DA (GA) S | VSS [VSS] VSS"]
