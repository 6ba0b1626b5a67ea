# the salicide block taken off the bottom R2 unit at column 1
base = "rppd_string"
cut = [{layer = "SalBlock", box = [2.9, 2.0, 5.1, 11.0]}]
