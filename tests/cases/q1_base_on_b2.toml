# the base via of the Q1 unit at the left end of the middle row moved from the B1 track to the B2 track
cell = "hbt_pair"
cut = [{layer = "Via2", site = [0, 2], box = [0.45, -2.9, 0.75, -2.6]}]
add = [{layer = "Via2", site = [0, 2], box = [0.505, -2.225, 0.695, -2.035]}]
