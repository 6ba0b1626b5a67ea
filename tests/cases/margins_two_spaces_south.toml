# Metal1 line 0.4 um wide with a neighbour at 0.3 um to the north and one at 0.25 um to the south
add = [
    {layer = "Metal1", box = [0.0, 0.0, 3.0, 0.4]},
    {layer = "Metal1", box = [0.0, 0.7, 3.0, 0.86]},
    {layer = "Metal1", box = [0.0, -0.41, 3.0, -0.25]},
]
