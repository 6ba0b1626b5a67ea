# a loose finger with its gate along x, above the top row
base = "mos_pair"
add = [
    {layer = "Activ", box = [-0.5, 6.9, 0.5, 7.6]},
    {layer = "GatPoly", box = [-0.7, 7.0, 0.7, 7.5]},
]
