# a Metal1 plate 10.005 um wide with a line at 0.65 um over 10.005 um (M1.f margin 0.05 um),
# and a 0.4 um line elsewhere with a neighbour at 0.23 um (M1.e margin 0.01 um)
add = [
    {layer = "Metal1", box = [0.0, 0.0, 12.0, 10.005]},
    {layer = "Metal1", box = [1.0, 10.655, 11.005, 10.855]},
    {layer = "Metal1", box = [30.0, 0.0, 33.0, 0.4]},
    {layer = "Metal1", box = [30.0, 0.63, 33.0, 0.79]},
]
