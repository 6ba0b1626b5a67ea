# the bottom R2 unit at column 1 moved 0.08 um east and the bottom R3 unit at column 2 0.02 um west
base = "rppd_string"
move = [{site = [1, 0], dx = 0.08}, {site = [2, 0], dx = -0.02}]
