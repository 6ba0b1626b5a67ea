# the left A gate of the bottom row lengthened by one grid step to the east
base = "mos_pair"
add = [{layer = "GatPoly", box = [-1.07, -0.18, -1.065, 1.37]}]
