# Metal1 line 0.4 um wide with a neighbour at 0.25 um to the north and one at 0.3 um to the south
add = [
    {layer = "Metal1", box = [0.0, 0.0, 3.0, 0.4]},
    {layer = "Metal1", box = [0.0, 0.65, 3.0, 0.81]},
    {layer = "Metal1", box = [0.0, -0.46, 3.0, -0.3]},
]
