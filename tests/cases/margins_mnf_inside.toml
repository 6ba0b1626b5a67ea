# Metal5 plate 10.005 um wide and a line at 0.6 um over a 10.005 um run
add = [
    {layer = "Metal5", box = [0.0, 0.0, 12.0, 10.005]},
    {layer = "Metal5", box = [1.0, 10.605, 11.005, 10.805]},
]
