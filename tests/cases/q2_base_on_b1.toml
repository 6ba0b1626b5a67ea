# Q2's base via moved from the B2 track to the B1 track, its Metal2 jog stretched down to reach it
cell = "hbt_pair"
cut = [{layer = "Via2", site = [2, 2], box = [0.45, -2.28, 0.75, -1.98]}]
add = [
    {layer = "Metal2", site = [2, 2], box = [0.45, -2.9, 0.75, -2.0]},
    {layer = "Via2", site = [2, 2], box = [0.505, -2.845, 0.695, -2.655]},
]
