# a third row that holds a dummy and nothing else
base = "mos_pair"

[mos]
rows = ["AB", "BA", "VSS [VSS] VSS"]
