# the same units moved 0.04 um
base = "rppd_string"
move = [{site = [1, 0], dx = 0.04}, {site = [2, 0], dx = -0.04}]
