# n+ tap inside NWell and Activ under nSD.block outside it, neither of which is N+ Activ in PWell
add = [
    {layer = "Activ", box = [0.0, 0.0, 5.0, 2.0]},
    {layer = "NWell", box = [-1.0, -1.0, 6.0, 3.0]},
    {layer = "Activ", box = [10.0, 0.0, 40.0, 2.0]},
    {layer = "nSD.block", box = [9.8, -0.2, 40.2, 2.2]},
]
