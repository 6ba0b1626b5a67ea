# Metal1 line exactly 0.3 um wide and a neighbour at 0.215 um over a 1.005 um run
add = [
    {layer = "Metal1", box = [0.0, 0.0, 3.0, 0.3]},
    {layer = "Metal1", box = [1.0, 0.515, 2.005, 0.675]},
]
