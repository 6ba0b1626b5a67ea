# the left A gate of the bottom row moved 0.02 um east and the left B gate 0.02 um west
base = "mos_pair"
shift = [
    {layer = "GatPoly", box = [-1.6, -0.2, -1.0, 1.4], dx = 0.02},
    {layer = "GatPoly", box = [0.1, -0.2, 0.7, 2.0], dx = -0.02},
]
