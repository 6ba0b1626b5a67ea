base = "rppd_string"
drop = ["PolyRes"]
