base = "mos_pair"
drop = ["GatPoly"]
