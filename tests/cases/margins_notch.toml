# one Metal1 polygon: a 0.4 um line, a narrow arm up its west end and back over it, a notch of 0.215 um
add = [
    {layer = "Metal1", box = [0.0, 0.0, 3.0, 0.4]},
    {layer = "Metal1", box = [0.0, 0.4, 0.16, 0.775]},
    {layer = "Metal1", box = [0.0, 0.615, 3.0, 0.775]},
]
