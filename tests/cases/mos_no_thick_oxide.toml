base = "mos_pair"
drop = ["ThickGateOx"]
