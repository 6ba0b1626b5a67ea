# ThickGateOx cut away over the left A finger of the bottom row
base = "mos_pair"
cut = [{layer = "ThickGateOx", box = [-1.6, -0.1, -1.04, 1.1]}]
