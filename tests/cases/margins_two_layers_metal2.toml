# wide lines on two layers: Metal1 at 0.27 um (M1.e margin 0.05 um), Metal2 at 0.26 um (Mn.e margin 0.02 um)
add = [
    {layer = "Metal1", box = [0.0, 0.0, 3.0, 0.4]},
    {layer = "Metal1", box = [0.0, 0.67, 3.0, 0.83]},
    {layer = "Metal2", box = [0.0, 0.0, 3.0, 0.4]},
    {layer = "Metal2", box = [0.0, 0.66, 3.0, 0.86]},
]
