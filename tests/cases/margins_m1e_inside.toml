# Metal1 line 0.305 um wide and a neighbour at 0.22 um over a 1.005 um run
add = [
    {layer = "Metal1", box = [0.0, 0.0, 3.0, 0.305]},
    {layer = "Metal1", box = [1.0, 0.525, 2.005, 0.685]},
]
