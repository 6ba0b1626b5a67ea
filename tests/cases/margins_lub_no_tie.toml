# an N+ strip and no substrate tie at all
add = [
    {layer = "Activ", box = [0.0, 0.0, 5.0, 2.0]},
    {layer = "Cont", box = [0.5, 0.5, 0.66, 0.66]},
]
