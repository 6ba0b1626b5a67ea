# N+ strip whose far edge lies 19.9 um from the tie beside it
add = [
    {layer = "Activ", box = [0.5, 0.0, 19.9, 2.0]},
    {layer = "Activ", box = [-1.0, -1.0, 0.0, 3.0]},
    {layer = "pSD", box = [-1.2, -1.2, 0.2, 3.2]},
    {layer = "Cont", box = [-0.58, 0.92, -0.42, 1.08]},
]
