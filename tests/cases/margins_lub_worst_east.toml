# a tie between two N+ strips, 12 um to the far edge of the west one and 15 um to that of the east one
add = [
    {layer = "Activ", box = [-12.5, 0.0, -1.0, 2.0]},
    {layer = "Activ", box = [1.0, 0.0, 15.5, 2.0]},
    {layer = "Activ", box = [-0.5, -1.0, 0.5, 3.0]},
    {layer = "pSD", box = [-0.7, -1.2, 0.7, 3.2]},
    {layer = "Cont", box = [-0.08, 0.92, 0.08, 1.08]},
]
