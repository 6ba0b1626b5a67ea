# Metal3 line exactly 0.39 um wide and a neighbour at 0.235 um over a 1.005 um run
add = [
    {layer = "Metal3", box = [0.0, 0.0, 3.0, 0.39]},
    {layer = "Metal3", box = [1.0, 0.625, 2.005, 0.825]},
]
