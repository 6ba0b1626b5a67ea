# TopMetal2 line 5.005 um wide and a 2 um line at 5 um over a 50.005 um run
add = [
    {layer = "TopMetal2", box = [0.0, 0.0, 60.0, 5.005]},
    {layer = "TopMetal2", box = [2.0, 10.005, 52.005, 12.005]},
]
