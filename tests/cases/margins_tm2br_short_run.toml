# TopMetal2 line 5.005 um wide and a 2 um line at 4.995 um over a run of exactly 50 um
add = [
    {layer = "TopMetal2", box = [0.0, 0.0, 60.0, 5.005]},
    {layer = "TopMetal2", box = [2.0, 10.0, 52.0, 12.0]},
]
