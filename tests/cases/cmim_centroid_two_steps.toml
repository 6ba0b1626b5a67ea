# the same units moved 0.02 um
base = "cmim_shared_top"
move = [{site = [2, 1], dx = 0.02}, {site = [1, 1], dx = -0.02}]
