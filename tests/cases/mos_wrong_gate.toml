# the left A finger of the top row taken off the GA level and contacted to the GB level instead
base = "mos_pair"
cut = [{layer = "Via1", box = [0.3, 2.28, 0.58, 2.56]}]
add = [
    {layer = "Cont", box = [0.36, 2.94, 0.52, 3.1]},
    {layer = "Metal1", box = [0.26, 2.875, 0.62, 3.165]},
    {layer = "Via1", box = [0.345, 2.925, 0.535, 3.115]},
]
