# p+ without a contact beside the N+ strip, and a contacted tie 20.5 um from its far edge
add = [
    {layer = "Activ", box = [0.5, 0.0, 10.5, 2.0]},
    {layer = "Activ", box = [-1.0, -1.0, 0.0, 3.0]},
    {layer = "Activ", box = [-11.0, -1.0, -10.0, 3.0]},
    {layer = "pSD", box = [-1.2, -1.2, 0.2, 3.2]},
    {layer = "pSD", box = [-11.2, -1.2, -9.8, 3.2]},
    {layer = "Cont", box = [-10.58, 0.92, -10.42, 1.08]},
]
