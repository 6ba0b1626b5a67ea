# Metal1 plate 10.005 um wide and a line at 0.595 um over a run of exactly 10 um
add = [
    {layer = "Metal1", box = [0.0, 0.0, 12.0, 10.005]},
    {layer = "Metal1", box = [1.0, 10.6, 11.0, 10.8]},
]
