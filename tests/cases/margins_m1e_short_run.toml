# Metal1 line 0.305 um wide and a neighbour at 0.215 um over a run of exactly 1 um
add = [
    {layer = "Metal1", box = [0.0, 0.0, 3.0, 0.305]},
    {layer = "Metal1", box = [1.0, 0.52, 2.0, 0.68]},
]
