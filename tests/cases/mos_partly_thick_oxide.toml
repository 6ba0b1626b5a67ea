# ThickGateOx cut away over the west half of the left A finger of the bottom row
base = "mos_pair"
cut = [{layer = "ThickGateOx", box = [-1.6, -0.1, -1.32, 1.1]}]
