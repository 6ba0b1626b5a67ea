# the C1 unit at column 2, row 1 moved 0.16 um east and the C2 unit at column 1, row 1 0.08 um west
base = "cmim_shared_top"
move = [{site = [2, 1], dx = 0.16}, {site = [1, 1], dx = -0.08}]
