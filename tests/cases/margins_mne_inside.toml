# Metal3 line 0.395 um wide and a neighbour at 0.24 um over a 1.005 um run
add = [
    {layer = "Metal3", box = [0.0, 0.0, 3.0, 0.395]},
    {layer = "Metal3", box = [1.0, 0.635, 2.005, 0.835]},
]
