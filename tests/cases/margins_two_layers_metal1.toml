# wide lines on two layers: Metal1 at 0.24 um (M1.e margin 0.02 um), Metal2 at 0.29 um (Mn.e margin 0.05 um)
add = [
    {layer = "Metal1", box = [0.0, 0.0, 3.0, 0.4]},
    {layer = "Metal1", box = [0.0, 0.64, 3.0, 0.8]},
    {layer = "Metal2", box = [0.0, 0.0, 3.0, 0.4]},
    {layer = "Metal2", box = [0.0, 0.69, 3.0, 0.89]},
]
