# a slit across the Metal2 base jog of the Q1 unit in the bottom row, left
cell = "hbt_pair"
cut = [{layer = "Metal2", site = [1, 0], box = [0.4, -2.2, 0.8, -2.1]}]
